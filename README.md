# sdpll

sdpll is a 4.0 GHz spread-spectrum transmit clock for the serial-link PHY of a networking chip, designed on the ASAP7 predictive FinFET kit at 0.7 V. It multiplies a 250 MHz reference by 16 and can spread its output down by 0.5 % with a 31.25 kHz triangle. It is a semi-digital storage PLL: a thermometer array of 32 storage cells takes the place of the integrating loop capacitor, after "Low power, small die-size PLL using semi-digital storage instead of big loop filter capacitance" (Sareen and Dielt), Sections II to IV. A proportional pump drives a resistor divider held at VDD/2, and the ring's speed is set by a 4-bit band code, by one current branch per storage cell and by one PMOS on the proportional node.

```
 ref_in -> refbuf --ref--+-------------------------------> logic (ref_clk domain)
                         v
                        pfd <------------------ fb ----+
                    up,dn |                            |
             +------------+------------+               |
             v                         v               |
            cp1 --prop--+             cp2 --upc,dnc--> storage array (32 cells) --b[32:1]--+
        R1/R2 at VDD/2  |                              a[32:1] -> logic (thermometer)     |
                        v                                                                 v
                     ring (5 stages, current-fed) <-- iband, vcell from bias <-- b[32:1] -+
                        | out
                        +--> outbuf --> clk_out (PHY, 20 fF)
                        +--> divider (4 x div23 + divext, moduli 8..31) --fb--> pfd, logic div_clk
                                 ^ p[3:0], ext <-- MASH 1-1 + triangle (div_clk domain)
```

This is a pre-layout design. Every analog block is a hand-written transistor subcircuit under `circuits/`, and nothing is drawn yet.

## Ports

The analog macro is the subcircuit `sdpll` in `circuits/sdpll.sp`. Every digital input is a full-swing CMOS level from the logic, and every digital output drives 1 fF of wire to it.

| port | direction | function |
|---|---|---|
| `ref_in` | input | 250 MHz reference from the pad, restored by refbuf |
| `en` | input | PFD enable; while low the PFD is held in reset and neither pump moves |
| `preset` | input | while high, pulls the b nodes of cells 1 to 16 to ground and of cells 17 to 32 to VDD (mid-code) |
| `band0` to `band3` | input | ring band code, binary, `band3` most significant |
| `trim1_0` to `trim1_3` | input | cp1 current trim, (4 + 3 code)/16 of nominal by design (0.25x to 3.06x), nominal at code 4. The top codes give less, most on the source side at 0.665 V and 125 C, where the up and down currents then differ. |
| `trim2_0` to `trim2_3` | input | cp2 current trim, (2 + code)/16 of nominal (0.125x to 1.06x, nominal at code 14) |
| `p0` to `p3`, `ext` | input | divider modulus from the MASH (8 + p with ext high, 16 + p with ext low), taken one fb cycle after the edge that launched it |
| `clk_out` | output | 4.0 GHz clock into the 20 fF PHY load |
| `fb` | output | divider output, the PFD feedback and the logic's div_clk |
| `a1` to `a32` | output | thermometer code of the storage array, one bit a cell |
| `vdd`, `vss` | supply | 0.7 V within 5 %, and ground |

## Results

Every figure below is from a schematic run (transistors, estimated wire loads, no layout) or from the model fitted to schematic runs at the same corner, as the run column says. Unless a row says otherwise, the figures come from the `signoff run` of the CI check of commit 744c5de on a fresh clone with an empty HOME (8 cores), whose spec stage (2945 s) failed only the fast corner's ring rows: the bench printed the ngspice log lines of three mismatch seeds that found no operating point, and signoff read them as the bench's own failure (fixed in commit 4892a8f, which names only the deck). The figures of that run are as the bench printed them. The check was stopped in its faults stage, after the spec stage, to start the check of the fix. Five ring bench runs at the range crossings ran beside it at the lowest priority (see CPU time). The CPU column gives each bench's CPU time a run at tt, ss and ff in that check.

| row | limit | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c | run | CPU a run (tt, ss, ff) |
|---|---|---|---|---|---|---|
| band cover, low end | at most 3.6 GHz | 2.594 | 2.252 | 3.111 | ring bench | 29.4, 28.0, 33.3 min |
| band cover, high end | at least 4.4 GHz | 5.878 | 4.795 | 7.174 | ring bench | same run |
| band cover's low end, worst of eight mismatch seeds | at most 3.6 GHz (project row) | 2.741 | 2.428 | none (three seeds unsolved, pending) | ring bench, seeds 1 to 8 | same run |
| band cover's high end, worst of eight mismatch seeds | at least 4.4 GHz (project row) | 5.755 | 4.707 | 6.971 | ring bench, seeds 1 to 8 | same run |
| band overlap | at least 0.25 | 0.350 | 0.346 | 0.349 | ring bench | same run |
| cell step, every cell of every band | at most 0.5 % | 0.433 | 0.409 | 0.443 | ring bench | same run |
| Kprop at the locked band (not a limit) | | 1.58 GHz/V | 0.56 GHz/V | 3.34 GHz/V | ring bench | same run |
| supply drift, 35 mV at a fixed band and code, settled (8 ns after the step) (not a limit) | | 41.3 (33.2) MHz | 17.0 (23.1) MHz | 61.8 (58.3) MHz | ring bench | same run |
| temperature span, -40 to 125 C at the same band and code (not a limit) | | 17 MHz | 86 MHz | 140 MHz | ring bench | same run |
| worst settled codes, target half-way to either neighbour band (not a limit) | | 9.4 to 22.5 | 10.8 to 21.1 | 6.8 to 25.0 | ring bench | same run |
| hold room to a[3] and a[30] after 35 mV, 50 C and 20 MHz of spread | at least 0 (project row) | +23.1 MHz | +33.0 MHz | -76.2 MHz (missed) | ring bench | same run |
| cells above a[3] with spread on and 4.0 GHz midway between bands | at least 1 (project row) | 5.05 | 6.18 | 2.32 | ring bench | same run |
| rail current at the end of PRESET after a 100 ns ramp from 0 V, rail free, bands 0 and 15, resistors +15 % and capacitors +10 % | at most 0.5 % (project row) | 0.126 | 0.299 | 0.058 | ring bench, power-up run on the fitted ring load | same run |
| least phase margin of the two replica amplifiers at bands 0 and 15 | at least 45 degrees (project row) | 72.6 | 81.1 | 60.7 | ring bench, loop gain with Tian's injections | same run |
| ring and bias supply power at the locked band (not a limit) | | 4.40 mW | 4.57 mW | 4.57 mW | ring bench | same run |
| static phase error, worst of -40, 25 and 125 C over the nominal run and 30 seeds, pumps at their nominal trims | at most 40 ps | 16.5 | 21.3 | 13.3 | pump bench | 0.8 to 1.3 min a temperature |
| pair drift toward the resting cell's rail, least of the seeds and temperatures (not a limit) | | +7.8 mV/us | +7.7 mV/us | +3.0 mV/us | pump bench | same runs |
| divider miscounts: every modulus 8 to 31 across the ext boundary, 12 MASH cycles, 9 periods at 1.2 times a fixed ring top | 0 | 0 | 0 | 0 | divider bench | 6.6, 6.2, 9.0 min |
| MASH cycles checked | at least 1000 | 12 | 12 | 12 | divider bench | same run |
| cold start to lock, logic against the model, PRESET of 2.56 us included | at most 20 us | 13.08 | 11.80 | 11.80 | model bench | 11.5, 11.3, 12.1 min (the seeds, jitter estimate and supply steps included) |
| trim codes from TRIM_TABLE at the locked band (not a limit) | | 4, 2 (band 6) | 12, 6 (band 10) | 1, 0 (band 2) | model bench | same run |
| least bandwidth after trim | at least 2 MHz | 2.77 | 2.77 | 2.47 | model bench | same run |
| largest bandwidth after trim | at most 4 MHz | 3.36 | 3.35 | 3.03 | model bench | same run |
| largest peaking after trim | at most 1.5 dB | 1.23 | 1.23 | 1.28 | model bench | same run |
| least and largest bandwidth after trim over eight mismatch seeds | 2 to 4 MHz (project row) | 1.54, 5.01 (missed) | 2.51, 3.94 | 1.07, 4.72 (missed) | model bench, seeds' operating points | same run |
| largest peaking after trim over the same seeds | at most 1.5 dB (project row) | 2.19 (missed) | 1.55 (missed) | 4.31 (missed) | model bench, seeds' operating points | same run |
| largest Kb over 10 % to 90 % of the branch current against the mean there (not a limit) | at most 2 (the plan's) | 2.01 | 1.91 | 2.02 | model bench | same run |
| jitter, 1 to 100 MHz, spread off, an estimate (see Jitter estimate) | at most 5 ps (stretch 4) | 1.00 | 0.92 | 1.26 | model bench: ISF and `.noise` of the schematic, shaped by the model's loop | same run |
| the bias group's share of that estimate, the filter resistor's own share in brackets | at most 1 ps (project row) | 0.792 (0.11) | 0.759 (0.08) | 0.866 (0.15) | model bench, same estimate | same run |
| jitter with spread on, an estimate (not a limit) | | 3.50 | 3.29 | 3.43 | model bench, same estimate with the MASH's quantisation noise | same run |
| spread depth | 0.45 to 0.55 % | 0.496 | 0.487 | 0.487 | model bench | same run |
| spread profile error | at most 5 % | 1.21 | 1.56 | 1.76 | model bench | same run |
| largest fb-to-ref offset over 50 us of lock, after trim | at most 40 ps | 31.8 | 28.5 | 33.7 | model bench | same run |
| mid-swing clamps in the same run | 0 | 0 | 0 | 0 | model bench | same run |
| array events and losses of lock through +35 and -35 mV supply steps with 100 ns edges from the worst settled codes, steps within the supply range | 0 (project row) | 0 | 0 | 0 (1 more from the step to 0.770 V) | model bench, drifts and response measured on the ring and bias transistors | same run |
| largest fb-to-ref offset through those steps, and the least room left to a[3] or a[30] (not a limit) | | 493 ps, 3.70 cells | 440 ps, 5.23 cells | 976 ps, 0.77 cells | model bench | same run |
| analog area, an estimate (not binding) | | 20467 um2 | 20467 um2 | 20467 um2 | model bench, from the netlist | same run |
| loop locked, pumps at their nominal trims | 1 | 1 | 1 | 1 | loop settling run | 43.6, 36.0, 48.9 min for the whole loop bench |
| fb-to-ref offset in lock (not a limit) | | 8.6 ps | 11.6 ps | 5.53 ps | loop settling run | same run |
| array movement from half a cell below the settled code | at least 0.25 cells | +0.47 | +0.48 | +0.450 | loop settling run | same run |
| reference spur of the settling run (not a limit) | | -64.6 dBc | -72.4 dBc | -59.22 dBc | loop settling run | same run |
| model against settling run, first 64 cycles | at most 20 % | 6.46 | 2.32 | 6.00 | loop settling run and model | same run |
| reference spur in lock | at most -33 dBc | -71.4 | -75.7 | -85.15 | loop locked segment | same run |
| offset drift over the locked segment's eight periods (not a limit) | | -4.6 ps | -11.5 ps | -6.61 ps | loop locked segment | same run |
| reference spur of the lead segment, while fb still leads (not a limit) | | -46.1 dBc | -54.5 dBc | -41.91 dBc | loop lead segment | same run |
| ring edges between fb edges | 16 | 16 | 16 | 16 | loop lead segment | same run |
| fb period shortening after a 100 ps lead | at least 1 ps | 6.34 | 3.16 | 10.73 | loop lead segment | same run |
| power in lock | at most 14 mW at typical | 4.51 | 4.66 (not a limit) | 4.732 (not a limit) | loop locked segment | same run |
| logic bench failures, cases, outputs unknown after reset | 0, at least 6, 0 | 0, 21, 0 | | | logic bench (no corner) | 0.3 min |
| flow setup and hold slack, routing violations, derate | | not built | | | | |

The loop bench runs both pumps at their nominal trims (codes 4 and 14), the state in which the loop acquires, and not at the table's trims that LOCKED applies; `signoff/pending` keeps this as the project row `loop-at-table-trims`. `python3 benches/loop.py --corner C --table-trims` runs the table's codes instead, and was run once outside signoff (commit 5b355ed, records in `doc/records/loop-table-trims-C.txt`). At ss, trims (14, 9), the loop locked with an offset of 12.3 ps, the array moved +0.39 cells, the reference spur was -51.1 dBc (cp1 at code 14, 2.88x by design, against -59.0 at nominal), shortening 5.99 ps, power 2.61 mW and model_error 9.8 %. At tt, trims (4, 2), the settling run was still moving after 320 cycles: offset 54.1 ps (22 ppm, so it read as locked), array moved only +0.23 cells against the 0.25 of `array_moves`, spur -48.0 dBc, model_error 3.8 %, because cp2 at 0.25x slows the integral path fourfold. At ff, trims (1, 0), the settling run stopped on a timestep too small at 10.1 ns (note "Settling run at the table's trims stopped at the fast corner"). The figures of the range crossings are in the section Range crossings.

The hold room is met at tt (+19.0 MHz) and missed at ss (-7.3 MHz) and ff (-68.7 MHz). The replica amplifiers remove the sources' own supply drift within nanoseconds, but two drifts are left: prop rests at VDD/2 on cp1's divider and moves the ring through Kprop (about 60 MHz for 35 mV at ff), and the bias core moves its output by about 1 % of the rail current for 35 mV, which reaches the rail through the filter over about 64 us. The slow corner's temperature drift (53 MHz for 50 C) is mostly the ring's own at a fixed current. `signoff/pending` keeps the row with its three attempts (note "Hold room from the worst settled code"), and the rebuilt proportional path removes the first drift. The same two drifts set the supply-step runs in lock, which leave 3.2, 4.2 and 0.39 cells of room within the supply range. Kb over the branch's 10 % to 90 % travel peaks at about twice its mean, the plan's bound for a linearised branch, but it falls to a small fraction of the mean near the ends of that travel, so Ki still spans 7 to 9 times over the settled positions (see Model figures).

Two plots show the schematic's behaviour: `doc/plots/tuning-curves.png`, every band's frequency over the array code at the three corners, drawn by `benches/plot_tuning.py` from the ring bench's tables of the CI check of commit 8c6abfe, and `doc/plots/lock-transient.png`, the model's lock from half a cell below with a 100 ps lead, at the nominal trims for 400 reference cycles and at the table's after that, drawn by `benches/plot_lock.py` from the model fits of the same check. `doc/plots/phase-noise.png` shows the jitter estimate's phase noise at tt_0v70_25c, the worst corner: the ring's free-running phase noise, each source group after the loop and the total, drawn by `benches/plot_phase_noise.py` from `doc/records/phase-noise-tt_0v70_25c.json`, the model bench's figures of the CI check of commit c6330c0. All three are generated files.

Both loop runs hold the array's cells more than two below and three above the active one at their rails (see Transistor loop). With the whole array on transistors, in the CI check of commit 9d152dc (240 settling cycles), the loop figures were: offset in lock 14.9 ps (still settling, typical), 3.3 ps (slow) and 6.1 ps (fast), model against settling run 4.68, 1.73 and 20.23 %, reference spur -48.8, -57.8 and -42.4 dBc, shortening 6.02, 2.95 and 13.03 ps, and the same counts and power. The model row thus passes at the fast corner only with the held cells, which `signoff/pending` keeps as a project row. The slow corner's offset in lock went from 3.3 ps in that check to 17.1 ps in the check of commit 7c246c4 (17.0 ps in that of e6bed10), mostly because the settling run grew from 240 to 320 cycles. At that corner the offset falls to -3.7 ps near cycle 170 and then creeps up to its static value, and the held-cell run reads 5.7 ps at cycle 240 and 17.1 ps over its last 16 cycles. A rerun of the check's slow settling deck with the whole array on transistors (outside signoff, 3865 CPU seconds) tracked the held-cell run within 2.4 ps over all 320 cycles and read 16.6 ps over its last 16 cycles, against 17.1 ps.

In the transistor run the measured lead at the PFD input was 100 ps within 1 ps at every corner, and the fb edges before en rose matched the en-low pass. The full divider run over 1000 MASH cycles gave 0 miscounts in 1044 cycles at typical (`doc/records/divider-full-tt_0v70_25c.txt`), but that run used the divext from before the run latch and has not been repeated since.

Open items, each also in `signoff/pending`:

- Kprop spreads from 0.56 to 3.34 GHz/V over the corners and the cell branch is steep, so the widened pump trims carry the bandwidth and peaking rows alone, and a band-indexed table cannot serve a crossing that locks in a corner's band with twice or half its Kprop (see Range crossings).
- The hold room is short at the fast corner (-76.2 MHz), where prop at VDD/2 moves the ring by about 60 MHz for 35 mV through Kprop. The bias of unit instances met it at tt and ss.
- The bias's pump outputs now stay within x0.90 to x1.11 over the mismatch seeds, but cp1's, cp2's and the storage cell's own single-device mirrors move Icp1 and Icp2 by factors of up to three, so the model's bandwidth and peaking under mismatch are missed at every corner (see Mismatch). Their rebuild from degenerated units is measured but not landed. Summed over the bias, one sigma still moves the rail current by 4.9 to 7.3 %, against the plan's 3 %.
- At the lowest running rails (band 0 at every corner), the replica amplifiers' tails carry only 0.65 to 0.68 of their current, though the replicas are still held. Two attempts to resize them did not land (`replica-tail-headroom` in `signoff/pending`, note "Replica tails starved at the lowest rail, and a false settled point").
- The divider bench is over its CPU budget at every corner, and it checks 12 of the 1000 MASH cycles in CI. The ring and model benches are over their CPU budgets too.
- At the ss models and -40 C the ring bench stops at band 0, whose frequency leaves too few edges in its window; the model misses the bandwidth at two crossings (see Range crossings).
- The divider's and output buffer's own edge noise are not in the jitter estimate.
- The locked segment's offset still drifts over its eight periods (-10.7 ps at ss outside signoff with mf held through the start-up), and its 5 ps gate (R4-11) is not built.
- No band-step run has been made with the bias of unit instances (the fast corner's stopped with the bias before it).
- The logic's flow, the doubled-wire-load run and a CI check under two cores are not built or not run yet.

## Getting started

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI models under `$PDK_ROOT`, Icarus Verilog, GNU make, Python 3.11 and the sign-off command `signoff`. `signoff` is the project's sign-off tool: `signoff run signoff/sdpll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which the test command prints.

Set up and run the tests and the sign-off with one command:

```
bash .ci/run
```

It creates `.venv` with NumPy, SciPy, matplotlib, pytest and cocotb and then runs `make test`, which is the project's test command (the unit tests, then `signoff run signoff/sdpll.toml`, then the pending list).

Run the typical transistor loop and print its figures with:

```
make loop CORNER=tt_0v70_25c
```

The other benches run the same way (`make ring`, `make pump`, `make divider`, each with `CORNER=`). `make doubled` reruns the binding benches with every wire load doubled, `make divider-full CORNER=...` runs the divider over all 1000 MASH cycles, and `make bandstep CORNER=...` runs the bias's band-step check; both record their results in `doc/records/`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a block, the parents `storage_array`, `divider` and `sdpll`, and `wire_scale.sp` |
| `circuits/behavioural/` | behavioural twins of the PFD, pumps and array for the behavioural loop deck |
| `benches/` | the command benches `ring`, `pump`, `divider`, `model`, `loop` and `logic`, the behavioural loop, the edge-noise, jitter cross-check, band-step and whole-ring power-up runs (`edge_noise.py`, `jitter_crosscheck.py`, `bandstep.py`, `powerup.py`), and the generators of the trim table (`trim_table.py`) and of the plots (`plot_tuning.py`, `plot_lock.py`, `plot_phase_noise.py`) |
| `logic/` | SystemVerilog: sequencer, band search, lock detector, bandwidth trim, registers, MASH 1-1 and triangle, with the top `sdpll_logic`; the cocotb cases and loop plant under `logic/tb/` |
| `sdpll/` | ngspice runner with its run cache, waveform measurements, the loop model and its block fits, the jitter estimate (`jitter.py`, `edge_noise.py`, `phase_noise.py`), the supply-step run (`supply.py`), the mismatch seeds (`mismatch.py`, `model_mismatch.py`), the replica amplifiers' loop gain (`replica_loop.py`), the power-up run on the fitted ring load (`powerup.py`), the band search's reference model and the RTL parameter reader (`band_search.py`, `rtl.py`), the trim table, MASH reference, the behavioural ring and divider, and the writer of run records (`records.py`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review table, design failure notes (`doc/failures/`), records of runs outside CI (`doc/records/`) and generated plots (`doc/plots/`) |

## Transistor loop

A full transistor loop takes far more than 30 minutes a corner here (about 25 ms of CPU per time step with 1200 devices), so the loop bench uses the two-run form.

The loop bench first makes the model's block fits at its corner (the same runs as the model bench, described under Model); where the model bench has already run them at that corner, the run cache gives the loop bench their outputs (see CPU time). In both of its runs only six cells of the storage array are on transistors: the active cell, two below it and three above. Every other cell is held at its rail through 10 kOhm, with a static a output, and loads the pump and bias lines with the gate capacitance of its devices there (0.042 fF a fin and 20 nm of length). The settling run fails if a cell at the edge of that window ends more than 50 mV from its rail. A window of eight cells took the loop bench from 100, 79 and 104 to 73, 57 and 76 CPU minutes at tt, ss and ff while the settling run grew from 240 to 320 cycles, and it moved the fb edges by under 1 ps in trial runs at typical (see the note "Landing CI did not finish within its 7200 s"); six cells moved the settling run's offsets by under 0.1 ps more over 40 cycles at typical (note "Loop bench too long for the CI aim"). `python3 benches/loop.py --corner CORNER --full-array` keeps every cell on transistors. The settling run has the PFD, both pumps, the storage array, the bias's core, filter and pump references, and the reference buffer on transistors, and a behavioural ring and divider built from those fits. The bias's band sources, replicas and amplifiers feed only the ring's rail, which the fitted ring stands in for with the rail held, so the settling deck leaves them out: the ring's frequency over the code at the locked band, each cell's share of branch current against its b, and Kprop at prop's rest. The fits settle each code for 2 ns. The settling run starts with the array half a cell below its settled code, prop at VDD/2 and the reference leading by 100 ps, and runs 320 reference cycles. Outside the sign-off (`make loop`) it reports every 20 cycles as it goes; under `signoff run` the sign-off's ngspice settings turn off the time print that these reports come from. The figures `locked`, `offset_mean_ps`, `array_cells_moved` and `settle_ref_spur_dbc` come from this run, so they rest on the fitted ring and divider.

`model_error_pct` compares the model with the settling run. The model, with the same ring and branch fits (its Kprop from the table over prop, where the settling run takes the slope at rest), starts from the settling run's storage voltages and prop, and from its first measured fb-to-ref offset, and runs 64 reference cycles. The figure is the RMS difference of the two phase-error sequences as a share of the settling run's RMS.

Two transistor segments have every block on transistors, with the array's far cells held as above. The lead segment starts from the storage voltages that put the fitted ring at 4.0 GHz, which is the code the settling run heads for, with prop at VDD/2, so it runs beside the settling run rather than after it. Both segments start with uic from the operating-point voltages of the bias solved alone, and a switch holds the bias's filtered line mf at its operating point for the first 2 ns, while the nodes whose capacitance is the devices' own leave their starting voltages. Without the hold their swing kicked mf by about 2 mV, which Cfilt keeps for 64 us, and the transistor ring ran 7840 ppm faster than the fitted ring at typical; with it, 415, 749 and 358 ppm (24 ns passes outside signoff, note "Transistor segments start with mf kicked by about 1 mV"). A first pass of the deck holds en low for 20 ns with the reference pad at rest, and its last two fb periods give the ratio of the fitted ring's frequency to the transistor ring's from the same storage voltages. Where both periods lie within 10 ps of 4 ns, that pass stands; otherwise the storage voltages are set for 4.0 GHz times the ratio and the pass is run again from them. The second pass repeats the standing one, with the first reference edge placed 100 ps before its second-to-last fb edge, and en released half a reference period earlier. It then runs ten reference cycles. Because both passes are the same circuit from the same state until en rises, the led fb edge is one that the standing pass has already shown. The bench stops unless the two fb periods around that edge lie within 10 ps of 4 ns (so the ring starts within 0.25 % of lock), the fb edges before en rose agree within 0.5 ps, and the measured lead is 100 ps within 20 ps. The figures `div_count` (ring edges between consecutive fb edges after the first fb period that follows the lead) and `fb_period_shortening_ps` (that first period against the same period with en low) come from this segment. It also prints `lead_ref_spur_dbc` and `lead_power_mw` over its last eight reference periods, where fb still leads by 84 to 28 ps at typical, so that spur is a pull-in figure.

The locked segment follows the settling run. It starts from that run's final storage voltages, prop and last fb-to-ref offset, with its window of transistor cells taken from those voltages (a cell within 50 mV of a rail counts as at the rail). The transistor ring runs a little off the fitted one, so the storage voltages are first set for 4.0 GHz times the ratio of the two rings that the lead segment's first en-low pass measured near the same code. An en-low pass of its own deck from that state places the reference so that the second-to-last fb edge of the pass follows it at the PFD by the settled offset, and the segment then runs eight reference periods. `ref_spur_dbc` and `power_mw` are taken over them. The spur comes from the ring's edge times, detrended by a quadratic fit, with the component at 250 MHz setting the sideband level. The bench stops unless the fb edges before en rose match the pass within 0.5 ps, the offset at the first reference edge lies within 20 ps of the settled offset, and every reference edge has one fb edge. It prints the offset at the first and last edges and their difference (`locked_offset_start_ps`, `locked_offset_end_ps`, `locked_offset_drift_ps`) without gating on them. The offset still walks during the eight periods (by -6.1, -10.7 and -5.2 ps at tt, ss and ff in the runs of commit 34d70ca's loop bench outside signoff, with mf held through the start-up and the ring 351, 676 and 376 ppm faster than the fitted one before the correction); where it passes through zero, the proportional kick changes sign inside the window and the fitted tone partly cancels, so the spur then reads optimistic (note "Locked spur segment drifts through zero offset"). The storage voltages are corrected by the rings' ratio as R4-11 asks, but its 5 ps gate on the drift is not built, and `signoff/pending` keeps the case as `locked-spur-drift`.

## Bias

The bias block feeds the ring's rail with the band current (vband on binary-weighted PMOS sources) and biases the 32 cell branches (vcell) and both pumps (icp1, icp2). Its core is a gate-source referenced loop of 19.4 uA: VGS of Nref1 (a, near 0.35 V) across Rref, with Nref1 at about 5 uA a fin, where the rail current holds within 0.3 % from -40 to 125 C at tt and 0.7 % at ff, and rises by 4.7 % from cold to hot at ss, where it offsets part of the ring's own slowing. PMOS pass units on a gate line g drive Rref, and an inverter from Nref1's drain closes the loop, so g is not a diode and every PMOS on it has room for a 0.15 V source resistor at ss_0v665_125c. The m line (39 uA) is copied from g into eight NMOS diode units, each on a 0.1 V source resistor, and is low-pass filtered into mf by Rfilt (4 MOhm) and Cfilt (16 pF to vss), a corner near 2.5 kHz, so that neither the core's current noise nor the filter resistor's own noise reaches the rail in the loop's band. A switch across Rfilt is closed while preset is high, which lasts through PRESET (640 reference cycles, 2.56 us) and SEARCH, so mf settles from power-up and the search sees no filter. Every current of the block is a copy of mf.

Every device that sets a current copied into the rail or a pump is a set of repeated unit instances, because the specification's mismatch is 12 mV a device whatever its size: eight pass units, eight m-line sources, eight Nref6 units, four units each for Nicp1 and Nicp2, 16 band replica sinks, and an 80-fin source unit for the band replica (14), the base branch (7) and the band bits (1, 2, 4 and 8). The source resistors cut the effect of 12 mV on a unit from 16 to 23 % of its current to about 5 % (PMOS) and 7 % (NMOS). Summed over every device of the bias, one sigma moves the rail current by 6.1 % and Icp1 by 5.6 % at tt (4.9 % and 4.7 % at ss, 7.3 % and 6.2 % at ff), against the plan's 3 %, and the rest is kept as margin at the cover's ends (note "Single-device mirrors moved the rail and pump currents by 12 to 19 % per sigma"). See Mismatch for the seeded runs.

The band and cell currents are referenced to the supply by replicas of the ring's own source stacks. Each replica (the band switch and 14 source units at 2.88 mA; eighteen cell switches and sources at 180 uA plus 22.5 uA a band step) has its drain held at the ring's rail by a five-transistor amplifier that drives vband or vcell, so a source's current no longer follows the voltage across it. The amplifiers settle within nanoseconds and nothing filters their outputs, because their targets move with every band step and every supply step (R4-7, R4-9); their compensation capacitors (12 pF and 2 pF) return to VDD. The replicas' thermal noise reaches the rail times their mirror ratio, so the band replica runs at a mirror ratio of 1.29 to the rail at band 11 and the cell replica carries eighteen cell currents (note "Band replica's noise kept the bias group above 1 ps"). The band step is one 80-fin unit (about 205 uA) on a base of seven units, and the cell current is 10 uA plus 1.25 uA a band step. The netlist gives the headroom at ss_0v665_125c beside the devices.

Four runs check the bias's dynamics and stability:

- The ring bench's power-up run ramps the supply from 0 V in 100 ns with preset high, the band lines and cell gates rising with it, and the corner's resistors 15 % and capacitors 10 % higher. The rail is free: the ring's five stages are replaced by a power law I = I0 (V/V0)^alpha fitted within 1 % to the whole transistor ring at codes 0, 8, 16, 24 and 32 of the same band, while the prop device, the cell branches and the rail's capacitance stay transistors. It prints `preset_settle_pct`, the worst of bands 0 and 15 of the rail current's distance from its settled value with preset low at the end of PRESET (project row `preset_settle`, at most 0.5 %). `make powerup-check CORNER=... BAND=...` runs the whole transistor ring through the same power-up outside CI and records it with the fitted load's figure in `doc/records/powerup-CORNER-bandBAND.txt`.
- The ring bench breaks each replica amplifier's loop at its sensing gates with a series voltage and a shunt current injection (the two combined give the loop gain exactly), with the rail held at the ring's running voltage at bands 0 and 15, and prints the least phase margin as `phase_margin_deg` (project row `replica_phase_margin`, at least 45 degrees). `python3 -m sdpll.replica_loop --corner C --rail 0:V --rail 15:V` runs it alone.
- `make bandstep CORNER=...` steps the band in the search's order and timing on the ring and bias transistors with the same resistor and capacitor spread and compares each trial's count with that band's own settled count (within 0.5 count, R4-7); the records are `doc/records/bandstep-CORNER.txt`.
- The model bench measures the ring's fast and settled supply drift and the rail current's slow response on transistors at both worst settled codes and runs the model in lock through +35 mV and -35 mV steps with 100 ns edges (`supply_step_events`, R4-9); a step that would leave the 0.665 to 0.735 V range is run and printed apart, and not counted.

## Mismatch

The specification's mismatch is a threshold offset of 12 mV sigma on every device instance. ASAP7 has no mismatch models, so the benches draw their own offsets (`delvtrand`) for fixed seeds on every transistor of the blocks they name, in copies of the netlist (`sdpll/mismatch.py`). Each seed's operating point starts from the nominal bias's solution as a hint. A seed that does not solve is run once more with its own bias solved alone held as `.ic` while the operating point is found. Where that operating point fails as well, the seed's deck is powered up from 0 V with preset held, which solves no operating point, and the frequency is read over the power-up's last window. A seed that fails all three ways prints no figure, so its row fails. No seed is skipped.

The ring bench runs band 0 with no cell on and band 15 with every cell on for seeds 1 to 8, with offsets on every transistor of the bias and the ring (138 and 79 devices), and prints the worst of each end (rows `cover_low_mismatch`, at most 3.6 GHz, and `cover_high_mismatch`, at least 4.4 GHz). These are schematic runs from the ring bench in the CI check of commit 744c5de (the same seeds and netlists as the scratch runs of commit d252afe, which gave the same figures), except the fast corner's band 0 for seeds 5, 6 and 7, which found no operating point there and come from the ring bench's mismatch part at commit 04f7d5b outside CI, with the retry that holds the seed's own bias.

| seed | tt, band 0 | tt, band 15 | ss, band 0 | ss, band 15 | ff, band 0 | ff, band 15 |
|---|---|---|---|---|---|---|
| nominal | 2.594 | 5.878 | 2.252 | 4.795 | 3.111 | 7.174 |
| 1 | 2.617 | 5.917 | 2.412 | 5.042 | 3.142 | 7.212 |
| 2 | 2.694 | 5.974 | 2.279 | 4.808 | 3.283 | 7.323 |
| 3 | 2.517 | 5.755 | 2.183 | 4.712 | 3.000 | 6.971 |
| 4 | 2.676 | 6.033 | 2.428 | 5.034 | 3.215 | 7.362 |
| 5 | 2.679 | 6.131 | 2.422 | 5.057 | 3.217 | 7.543 |
| 6 | 2.741 | 6.051 | 2.306 | 4.847 | 3.331 | 7.430 |
| 7 | 2.704 | 5.897 | 2.287 | 4.780 | 3.318 | 7.243 |
| 8 | 2.653 | 5.846 | 2.257 | 4.707 | 3.232 | 7.183 |
| worst | 2.741 | 5.755 | 2.428 | 4.707 | 3.331 | 6.971 |

All figures are in GHz. The seeds' spread is about 2.5 % of frequency (one sigma), and the seeds sit about 2 % above the nominal on average. At the fast models, 0.735 V and 125 C, where band 0 is highest, the nominal band 0 runs at 3.334 GHz and the worst of the eight seeds (seed 6) at 3.458 GHz (the ring bench at that crossing, commit 744c5de, see Range crossings). At ff_0v735_m40c seeds 5, 6 and 7 first found no operating point at band 0 from the nominal hint. The fault was the solver's, as a power-up of each seed from 0 V showed, and the retry now holds the seed's own bias (note "Three seeds found no operating point at the fast corner's band 0").

The model bench takes the same eight seeds with offsets on every transistor of the bias, cp1, cp2, one storage cell and the ring, solves each seed's DC operating points with the pumps off, up on and down on, and scales the fit's Icp1 (cp1's up and down currents), Icp2 (the cell's up and down currents through cp2) and Kprop (the prop device's conductance into the held rail) by the seed's ratios to the nominal, at the trims that TRIM_TABLE gives for the band, since the trim cannot see the offsets. It prints the lowest and highest bandwidth after trim over the seeds and the settled positions (`bandwidth_mismatch_mhz`, 2 to 4 MHz) and the largest peaking (`peaking_mismatch_db`, at most 1.5 dB). Both rows are missed and stand in `signoff/pending`. The figures below are model figures from schematic operating points in the CI check of commit 744c5de (ratios to the nominal as bias output to cp1, Icp1 up/down, Icp2 up/down, Kprop).

| seed | tt: bias out, Icp1, Icp2, Kprop | tt: bandwidth, MHz; peaking, dB | ss: bias out, Icp1, Icp2, Kprop | ss: bandwidth; peaking | ff: bias out, Icp1, Icp2, Kprop | ff: bandwidth; peaking |
|---|---|---|---|---|---|---|
| 1 | 0.936, 0.987/1.053, 0.960/0.472, 1.071 | 3.033 to 3.434; 0.819 | 0.925, 0.940/1.044, 0.953/0.641, 1.040 | 2.857 to 3.322; 0.993 | 0.931, 0.787/0.858, 0.816/0.257, 1.087 | 2.187 to 2.525; 0.927 |
| 2 | 0.957, 1.210/1.288, 1.126/1.336, 0.962 | 3.371 to 3.988; 1.087 | 0.962, 0.925/1.018, 1.071/1.184, 0.978 | 2.635 to 3.298; 1.452 | 0.951, 0.863/0.896, 1.077/1.369, 0.953 | 2.074 to 2.837; 1.940 |
| 3 | 0.975, 0.495/0.696, 0.552/0.865, 0.949 | 1.545 to 2.200; 2.194 | 0.945, 1.015/1.040, 0.732/0.943, 0.970 | 2.756 to 3.235; 1.055 | 0.978, 0.320/0.598, 0.485/0.960, 0.938 | 1.070 to 1.824; 3.341 |
| 4 | 0.989, 1.290/1.240, 1.230/1.991, 1.077 | 3.872 to 4.590; 1.104 | 1.106, 1.189/1.050, 1.150/1.499, 1.043 | 3.284 to 3.936; 1.189 | 0.983, 1.545/1.425, 1.009/2.168, 1.094 | 4.145 to 4.724; 0.861 |
| 5 | 0.906, 0.890/1.061, 0.917/1.059, 1.087 | 2.945 to 3.498; 1.109 | 0.903, 1.200/1.029, 1.020/1.093, 1.049 | 3.276 to 3.809; 0.999 | 0.899, 1.068/1.442, 1.031/1.293, 1.105 | 3.486 to 3.974; 0.860 |
| 6 | 0.949, 0.876/0.793, 1.342/1.496, 1.020 | 2.367 to 3.276; 2.040 | 0.917, 0.854/0.935, 1.075/1.162, 1.012 | 2.507 to 3.191; 1.554 | 0.951, 0.598/0.448, 1.556/1.753, 1.025 | 1.373 to 2.648; 4.306 |
| 7 | 0.944, 1.424/1.327, 0.965/0.834, 1.004 | 3.911 to 4.320; 0.670 | 0.964, 1.040/0.990, 1.151/1.066, 1.003 | 2.830 to 3.457; 1.301 | 0.934, 1.079/0.889, 0.729/0.548, 1.005 | 2.433 to 2.799; 0.906 |
| 8 | 0.944, 1.712/1.666, 0.546/0.568, 0.984 | 4.790 to 5.009; 0.321 | 0.907, 1.381/1.038, 0.589/0.642, 0.991 | 3.346 to 3.656; 0.610 | 0.951, 1.268/1.320, 0.277/0.254, 0.981 | 3.151 to 3.275; 0.280 |

The bias's own outputs stay within x0.90 to x1.11 of the nominal. cp1's trim legs and mirrors, cp2's trim mirror and the storage cell's pump mirrors are still single devices, and they move Icp1 by x0.32 to x1.71 and Icp2 by x0.25 to x2.17, which sets the misses. A rebuild of those mirrors from degenerated unit instances, in three steps outside CI, brought the bandwidth to 2.608 to 3.634, 2.771 to 3.574 and 2.294 to 3.253 MHz and the peaking to 1.463, 1.322 and 1.603 dB at tt, ss and ff, with one fast seed finding no operating point. It did not land, because the loop and model benches do not yet run with it (note "Pump mirrors rebuilt from degenerated units, not landed").

Summed device by device (one `alter` of +12 mV a device on the bias with the rail held at 0.40 V, band 11, a scratch run), one sigma moves the rail current by 6.1 % and Icp1 by 5.6 % at tt, 4.9 % and 4.7 % at ss, and 7.3 % and 6.2 % at ff, against 38.8 % and 36.8 % at tt with the single-device mirrors.

## Logic

The control logic is synthesisable SystemVerilog under `logic/`, one module a file, with `sdpll_logic` as its top. The sequencer, the band search, the lock detector, the bandwidth trim and the register block run on ref_clk. The triangle generator and the MASH run on div_clk, the divider output, so the modulus changes once a divider cycle. Configuration bits reach div_clk through two-stage synchronisers, and the two fraction words through a bus synchroniser that passes a word only after it has held for two edges. div_clk edges are counted in a Gray-coded counter that ref_clk reads behind a two-stage synchroniser, and the thermometer a[32:1] is synchronised before it is read. Each domain has its own reset synchroniser on the one rst_n.

| state | code | outputs | leaves when |
|---|---|---|---|
| PRESET | 0 | band 8, trims 4 and 14 (nominal currents), preset high, en low | 640 reference cycles (2.56 us, for the bias's filtered line to settle) after enable, to SEARCH (or to ACQUIRE with the band override set) |
| SEARCH | 1 | trial band, preset high, en low | the search is done, to ACQUIRE, or to FAIL on a miss |
| ACQUIRE | 2 | preset low, en high | lock, to TRIM; FAIL after 4096 cycles or when a[1] is 0 or a[32] is 1 |
| TRIM | 3 | preset low, en high, trims still 4 and 14 | 64 cycles, to LOCKED |
| LOCKED | 4 | preset low, en high, trims from TRIM_TABLE, spread allowed | a loss of lock, to PRESET with auto_restart set, else the loss is only flagged |
| FAIL | 5 | cal_fail high, band held, preset high, en low | reset, or a new rising edge of enable |

Clearing enable returns every state except FAIL to PRESET.

TRIM_TABLE resets to the nominal codes 4 and 14 for every band. Write the 16 entries of `sdpll/trim_table.py` over APB, or give them as TRIM_TABLE_RESET, before setting enable, because the bandwidth and peaking figures hold only with those codes.

The band search finds band[3:0] by successive approximation, MSB first. Each trial settles for 64 reference cycles and then counts div_clk edges over 256, and the bit is kept when the count is at most 256. The search then measures whichever of the two bands around 256 has no count yet and keeps the one nearer to 256. It fails only when that count misses 256 by more than 3/8 of SPAN_COUNTS plus 2 counts.

Lock is set after four 64-cycle windows in a row whose div_clk count is within 1 of 64, together with a running difference of div_clk and ref_clk counts that has stayed within 1 for 1024 cycles. Lock is lost when two windows in a row miss by 2 or more, when the running difference, followed on from the sample that granted lock, moves by 2 or more, when the synchronised a[3] is 0 or a[30] is 1 for four reference cycles in a row, or when the reference watchdog fires. ACQUIRE's a[1] and a[32] tests take the same four-cycle filter (`sdpll_event_filter`), because the a bits are comparator outputs that can toggle on a cell resting near its threshold. The watchdog runs on div_clk and fires after 8 div_clk cycles without a toggle of ref_clk. Its event is held in the div_clk domain and clears the lock output at once, because a stopped reference also stops the ref_clk domain. The event is released once ref_clk runs again and has seen it.

Spread runs only in LOCKED with spread_en set. The triangle starts with the fraction at its top and, once spread_en is cleared in LOCKED, runs on until it has returned there, so neither change steps the frequency. Leaving LOCKED (a clear of enable, or a loss with auto-restart) halts the triangle at once through a synchronised halt, so a new calibration never counts a spreading divider. The MASH is bypassed whenever the triangle is not running, and the divider then holds 16.

### Registers

The register block is APB-style on ref_clk with an 8-bit address. pready is always high, and pslverr is raised for an unknown address or a write to STATUS.

| address | register | bits | reset |
|---|---|---|---|
| 0x00 | CTRL | 0 enable, 1 spread_en, 2 auto_restart, 3 band override, 4 trim override, 11:8 override band, 19:16 override cp1 trim, 23:20 override cp2 trim | 0x00E40800 |
| 0x04 | FRAC_MIN | 23:0 lowest fraction of the triangle | 15435039 (0.92) |
| 0x08 | FRAC_STEP | 23:0 fraction step a divider cycle | 336 |
| 0x0C | SPAN_COUNTS | 7:0 band span in div_clk counts over 256 reference cycles | 18 |
| 0x10 | STATUS (read only) | 2:0 state, 3 lock, 4 cal_fail, 5 spreading, 6 lost, 11:8 band, 17:12 settled position, 21:18 cp1 trim, 25:22 cp2 trim | |
| 0x40 + 4 band | TRIM_TABLE | 3:0 cp1 code, 7:4 cp2 code; write the entries of `sdpll/trim_table.py` before enable (see Logic) | parameter TRIM_TABLE_RESET, 4 and 14 for every band |

spreading reads 1 only while the triangle is running. lost is set by a loss of lock and cleared by a new enable. The settled position is the number of ones in the thermometer at the end of TRIM.

### Logic bench

You run the logic bench with `make logic`, or through the sign-off with:

```
signoff sim signoff/sdpll.toml logic --corner tt_0v70_25c
```

It builds `sdpll_logic` in Icarus and runs cocotb (2.1, through its runner) with the cases in `logic/tb/test_sdpll_logic.py`. Each case closes the logic's loops around the loop plant in `logic/tb/loop_plant.py`, a reference-cycle model of the analog loop. The plant turns band and thermometer position into a ring frequency, integrates the PFD pulses into the storage array, adds the proportional kick to the ring phase, and places each div_clk edge from the ring phase and the modulus that the logic sets. Its parameters are written out in the plant with their sources. The bench prints `failures`, `cases`, `reset_unknown` and `cpu_s`, and lists every failed case as a miss.

| case | checks |
|---|---|
| reset | no output is x or z from reset on, before and after the clocks start |
| cold_start_typical, cold_start_slow, cold_start_fast | cold start to LOCKED with the typical band geometry and with the ring 25 % slower and 30 % faster, the band within half a band spacing plus a count of 4.0 GHz, the trims from TRIM_TABLE, lock held for 1024 cycles |
| midway | 4.0 GHz midway between two band centres locks |
| beyond_last_band | a 6.4 GHz target sets cal_fail with band 15 held |
| array_used_up | a drifting ring walks the array down, and lock clears within 6 cycles of a[3] falling |
| reference_stopped | lock clears within 12 div_clk cycles of a stopped reference, stays clear for 128 cycles after it returns, and comes back later |
| free_running | a ring 1 % off never reads as locked, and ACQUIRE times out |
| spread_on_off | spread runs exactly one 8000-cycle period, every 256-cycle mean of the modulus follows the ideal triangle within 3/256, the modulus is 16 outside it, and lock holds |
| auto_restart | a ring step beyond the array clears lock, and the sequencer runs PRESET, SEARCH, ACQUIRE and TRIM again to a new lock |
| registers | reset values, write and read back, pslverr |
| overrides | the band and trim overrides skip the search and set band and trims |
| dead_pumps_reference_slow, dead_pumps_reference_fast, dead_pumps_reference_far | after lock both pumps die and the reference moves to 4012, 3988 or 4048 ps; lock clears within 1024 cycles and stays clear for 2048 |
| spread_through_reenable, spread_through_auto_restart | spread running in LOCKED, then a four-cycle clear of enable or a loss with auto-restart; the modulus is 16 through PRESET, SEARCH, ACQUIRE and TRIM from 6 divider cycles after LOCKED is left, and spread resumes after the new lock |
| array_glitch_locked, array_held_locked | one- and three-cycle pulses of a[3] = 0 or a[30] = 1 in LOCKED keep lock; four-cycle pulses clear it 6 cycles after they start |
| acquire_glitch, acquire_array_held | one- and three-cycle a[1] = 0 or a[32] = 1 pulses in ACQUIRE do not fail calibration; a four-cycle a[1] = 0 sets cal_fail 6 cycles after it starts |

`python3 benches/logic.py` at commit 508706b gave `failures = 0`, `cases = 21` and `reset_unknown = 0` in 16.4 CPU seconds. The dead-pump cases cleared lock after 672, 340 and 172 cycles. The cold starts locked in 10.85, 9.57 and 10.85 us (typical, slow, fast) in bands 6, 13 and 1. The planted fault `tests/faults/watchdog_not_latched.patch` leaves the watchdog event unlatched. signoff's faults check with it read `failures = 1` (the reference_stopped case), so the row failed as it must.

`tests/test_logic_synth.py` synthesises the logic in Yosys with `read_slang` and fails on a latch, a logic loop or an unexplained warning.

## Pump bench

The pump bench measures the static phase error of the integral path. It runs the PFD, cp2 and two storage cells on transistors, from a copy of the netlist in which every transistor carries its own `delvtrand` threshold offset. The bias is solved with them at each seed's operating point, and its cp2 reference current and vcell then hold those values through the transients. One cell rests above its threshold (b at 0.45/0.70 of VDD) and the other below it (0.25/0.70 of VDD). Each b line carries its 2 fF wire and the ring's branch switch and source (24 and 4 fins), whose far ends sit at the ring rail (0.37 V) and at the bias's vcell. ref and fb come through 1 kOhm with 15 ps edges, and the other 30 cells load the array lines as capacitors.

A cell's static phase error is the ref-to-fb offset at which its change of b over one reference period is zero. A nominal sweep over 14 offsets from -32 to +32 ps gives the shape of that change. Each of the 30 fixed seeds of 12 mV sigma then runs one cycle at each cell's nominal zero, and the nominal shape, scaled by the seed's own up or down current, carries each cell to its zero. A zero that lies more than 6 ps from every measured cycle, or more than 3 ps toward the dead zone, gets a further cycle, and a bracket wider than 1.5 ps is bisected.

| figure | meaning |
|---|---|
| `spe_ps` | largest static phase error over both cells, the nominal and the seeds, as a magnitude |
| `spe_nominal_ps` | the same for the nominal run alone |
| `drift_mv_per_us` | smallest drift of the active pair over both cells, the nominal and the seeds |
| `drift_max_mv_per_us` | largest drift of the active pair |
| `cpu_s` | CPU time of the bench and its ngspice runs |

The drift is the pair's common-mode rate while one cell holds lock at its static offset, which is half its partner's change per reference period there. It is positive when the partner moves toward its own rail, which is VDD for a cell above its threshold and ground for one below it, as its threshold output a shows. A negative drift would push the resting cell toward mid-swing.

| corner | temperature | spe_ps | spe_nominal_ps | drift_mv_per_us | drift_max_mv_per_us | cpu_s |
|---|---|---|---|---|---|---|
| tt_0v70_25c | -40 C | 15.447 | 10.886 | +0.556 | +94.409 | 70.9 |
| tt_0v70_25c | 25 C | 20.957 | 11.995 | +3.321 | +119.699 | 69.4 |
| tt_0v70_25c | 125 C | 22.032 | 14.093 | +5.197 | +134.494 | 70.2 |
| ss_0v665_125c | -40 C | 17.150 | 12.738 | +0.889 | +46.809 | 92.3 |
| ss_0v665_125c | 25 C | 20.457 | 15.440 | +3.461 | +68.837 | 77.2 |
| ss_0v665_125c | 125 C | 24.466 | 16.727 | +12.496 | +99.979 | 58.8 |
| ff_0v735_m40c | -40 C | 13.439 | 8.323 | +0.817 | +128.797 | 81.8 |
| ff_0v735_m40c | 25 C | 16.416 | 11.088 | +2.252 | +154.040 | 74.7 |
| ff_0v735_m40c | 125 C | 19.051 | 11.641 | +6.664 | +173.099 | 56.9 |

These figures come from the schematic, from the `signoff run` of the CI check of commit e6bed10 (one run a corner and temperature, each with one worker), with cp2 at its nominal code 14. Every point meets the specification's limit of 40 ps, and the drift is positive at every point, so the resting partner is pushed toward its own rail. Every point met the CPU budget of 120 s in that check (57 to 92 s). Outside signoff the bench runs at one corner and temperature with `python3 benches/pump.py --corner CORNER --temp T`.
## Divider

The divider is four TSPC 2/3 cells and divext. With ext high the fourth cell is stopped and the chain divides by 8 to 15, and with ext low it divides by 16 to 31. A word set after one fb edge rules the period that starts at the next. divext samples ext on the rise of mo2, two input periods before fb, and a latch passes the sample to the fourth cell's clock gate only while co3 is low, so the gate never starts or cuts a co3 pulse. The stopped cell rests at the end of its cycle, and divext presets its toggle state from p3, so a modulus of 24 or more counts right straight after one below 16.

The divider bench drives the divider from a pulse source through two inverters, loads fb with a PFD-sized inverter and sets each word through 1 kOhm, 1.5 input periods after the fb edge that starts the period before. At 4 GHz it takes the fixed sequence in three runs and then 12 MASH cycles at frac 0.96 at the end of the third. In the 60 periods of the fixed sequence every modulus from 8 to 31 follows one of 8 to 15 and one of 16 to 31, and odd and even runs below 16 end in 16 and in 17. The fixed sequence is split at moduli of 16 or more, which leave the divider in the state of its idle start-up, where the runs (the MASH cycles included) come closest to equal length, and each later run repeats the last period of the one before, so every change in the sequence is counted. At the fast corner the 4 GHz runs take a 2.5 ps step from the start, because every run of over 100 ns there stalled at 5 ps (at 15, 92 and 101 ns in three runs) and was restarted at half the step. The top-frequency run takes 9 periods that cross the ext boundary both ways, down to a modulus of 8, at 1.2 times the ring's top frequency at the corner. The top frequencies are the highest of the ring bench's `cover_high_ghz` (band 15 at full code) over the first landing's CI check and that of commit 744c5de with the bias of unit instances: 5.965, 4.795 and 7.572 GHz at typical, slow and fast. The slow corner's run at 5.754 GHz counted all 9 periods right (outside CI, commit b8fad08 with the new table, 332 CPU seconds for the whole bench). Each run first simulates its start-up alone up to the launch edge and checks that the idle periods count 16. The four runs go side by side, one ngspice run each, and `miscounts` adds the miscounted periods of all four. (Before the split, the sequence and the MASH cycles were one run, and a miscount at 4 GHz skipped the top-frequency run; the results below are from that form.)

The results below are from the schematic, each from `python3 benches/divider.py --corner CORNER` outside CI, one run at a time on a shared machine.

| corner | miscounted at 4 GHz | top frequency | miscounted there | cpu_s |
|---|---|---|---|---|
| tt_0v70_25c | 0 of 72 | 7.158 GHz | 0 of 9 | 745 |
| ss_0v665_125c | 0 of 72 | 5.483 GHz | 0 of 9 | 583 |
| ff_0v735_m40c | 0 of 72 | 9.086 GHz | 0 of 9 | 1186 |

An earlier typical run, with a start-up run of 13 ns at 4 GHz before it was cut to 9 ns, counted the same and took 676 s, so the CPU figures spread by about 10 % between runs on this machine. At ff_0v735_m40c the 4 GHz run stopped with a timestep too small at 5 ps and was rerun at 2.5 ps, which doubled its CPU time. The planted fault `tests/faults/free_fourth_cell.patch`, applied to a copy, gave `miscounts = 59` at tt_0v70_25c (49 in the fixed sequence and 10 in the MASH cycles, 535 s), and the bench then skipped its top-frequency run.

The CPU time is set by the 4 GHz run, 332 ns (about 1330 input periods) at a 5 ps maximum step, which cost 1.45 to 1.97 CPU seconds a simulated ns. The bench took 884 to 932 s a corner before these steps, without the top-frequency run:

| step | effect |
|---|---|
| 12 MASH cycles in CI instead of 60 | about 190 ns less simulation, roughly 300 s |
| one run for the fixed sequence and the MASH cycles, in place of segments that each repeated the start-up | about 20 ns less, roughly 30 s |
| start-up run stopped soon after its launch edge (9 ns in place of 26 ns at 4 GHz) | about 17 ns less, roughly 25 s |
| KLU in place of the default solver | the same iterations and 12 % less analysis time over one 20 ns run |
| fixed sequence across the ext boundary (1096 input periods in place of 1023) | about 18 ns more, roughly 30 s |
| top-frequency run in CI | 90 to 100 s more |

A larger maximum step did not run. At 4 GHz, 8 and 10 ps stopped with a timestep too small, also with the gear method, a 100 or 300 Ohm clock source, a sine clock, or a larger gmin or rshunt. chgtol 1e-18 lets 10 ps run but more than doubles the step count, as the failure note "Divider bench stopped on a timestep too small" shows. The bench therefore keeps 5 ps at 4 GHz and 50 steps a period at the top frequency, and it stays above its budget of 6 CPU minutes a corner.
## Model

The loop model (`sdpll/model.py`) steps the loop from one reference edge to the next. Each edge gives the PFD error dt, the fb edge minus the reference edge. The up or down pulse of cp1 moves prop away from its rest, and prop relaxes through the divider and Cprop, so a pulse of width dt adds the proportional step R Icp1 dt / T of "Low power, small die-size PLL using semi-digital storage instead of big loop filter capacitance", Section IV, equation 8, spread over the Cprop pole. An up pulse lowers prop and speeds the ring. cp2 passes only the net pulse, and each active cell moves by its own up or down current at its b, so an error inside the dead zone moves no cell. The bleed and leakage of the cell act over the whole period, toward the rail on the cell's own side of its threshold. The thermometer then hands the activity on as in Section II.A of the same paper: cell k is held at VDD while a[k-1] and a[k+1] are low, held at ground while both are high, and active while a[k-1] is high and a[k+1] low. A cell that is held from more than 50 mV off its rail counts as a mid-swing clamp.

The ring frequency is the table of the locked band over the cells on, where every cell counts with its share of branch current at its b, plus the frequency change for prop's deviation, taken from a table over prop's whole swing. The divider counts the modulus, which is 16 with spread off. With spread on, the MASH 1-1 of `sdpll/mash.py` runs on the triangle from 16.00 down to 15.92, and each modulus counts one cycle after the fb edge that launched it.

You can start the model from any band, b voltages, prop voltage and phase lead, and `model.phase_errors` returns the error of each reference cycle for the comparison with the transistor loop. Bandwidth and peaking come from the linear loop of the model's gains: Kprop, Icp1 R, the Cprop pole, half a reference period of delay and Ki = Kb (I2 / Cs) / N. Kb is taken at every position over which the active cell carries 10 % to 90 % of its branch current, and the largest Ki is doubled for the hand-over, when both cells move. Tests hold the linear transfer against the edge-by-edge model, both for a reference phase step (within 0.4 % RMS of the step) and for reference phase modulation at 1, 3 and 8 MHz.

### Fit

The model bench (`benches/model.py`, with the fits in `sdpll/fitting.py`) fits every table at the corner that it runs at. No gain is typed in.

| table | run |
|---|---|
| cp1 up and down current against prop, the prop divider's rest and resistance, and each cp1 trim code | DC sweeps of cp1 with the bias, and an AC point for the prop capacitance |
| cell up, down and static current against b, the threshold, and each cp2 trim code | DC sweeps of one active cell fed by cp2 and the bias, and an AC point for the cell's capacitance |
| share of one cell's branch current against its b | DC sweep of the ring with its rail held at its running voltage, and an AC point for the branch's gate load |
| cp1 and cp2 gate widths against dt | one transient of the PFD, cp1, cp2 and a cell over 21 reference edges with offsets from -150 to +150 ps |
| locked band | the logic's band search in Icarus (see Cold start), one transient of the ring at mid-code for each band that it trials |
| frequency over the code, and over prop at the code nearest 4.0 GHz | two transients of the ring and bias at the locked band, settling 2 ns a segment |

The bench takes the trim codes for the locked band from `TRIM_TABLE` in `sdpll/trim_table.py`, runs 1500 reference cycles to settle from the code for 4.0 GHz with a 100 ps lead, then 12500 cycles (50 us) of steady lock with spread off, and then one 32 us triangle with spread on. Spread depth is the span of the output frequency averaged over a sliding 1 us, and the profile error is its largest departure from the ideal 0.5 % triangle, fitted in offset and delay only.

Run it at one corner with:

```
make model CORNER=tt_0v70_25c
```

or `python3 benches/model.py --corner tt_0v70_25c`. Under `signoff run` it is the command bench `model`. The fitted tables are written to `model_fit.json` in the run folder for reading.

### Model figures

The model rows at every corner are in the Results table, from the CI check of commit 744c5de, where the locked band was 6, 10 and 2 at tt, ss and ff. `TRIM_TABLE` gives cp1 and cp2 codes of 4 and 2 there (design ratios 1.0x and 0.25x of nominal), 12 and 6 (2.50x and 0.50x) and 1 and 0 (0.44x and 0.125x); cp1's top codes give less (see Ports). Kprop at prop's rest was 1.57, 0.60 and 3.31 GHz/V in the fits that made the table (commit 1524c42, with the bias of unit instances). The records in `doc/records/model-CORNER.txt` are older runs of the bench outside signoff (schematic blocks, commit 2a5f95e, before the bias's rebuild and the table's refit), which locked in bands 5, 11 and 1.

The area is an estimate from the netlist: the fins and lengths of every device, the capacitors at 2 fF/um2 and the resistors at 500 Ohm a square and 100 nm wide, with no layout.

The ring's prop device and cell branch are still those of the first landing, so Kprop spreads sixfold over the corners and Ki varies 7 to 9 times over the cell's travel (3.4e12 to 2.9e13 s^-2 at typical with the table's trims, from the fits of the recorded runs). The first trims (0.5x to 1.44x) left peaking missed at every corner and the bandwidth at the slow and fast corners (see the note "Bandwidth and peaking missed with trims of 0.5x to 1.44x"). The trims now span 0.25x to 3.06x for cp1 by design, in steps of 3/16, and 0.125x to 1.06x for cp2, in steps of 1/16, and the logic holds both at their nominal codes (4 and 14) until it has trimmed. `benches/trim_table.py` writes `sdpll/trim_table.py` from the fits of the three corners and of the four range crossings (see Range crossings): `model.margin_trims` judges all 256 pairs over the settled positions and the hand-over, keeps those with at least 15 % margin to 2 MHz, 4 MHz and 1.5 dB at the corner that locked in the band, prefers those that also meet the limits at the crossings that locked in the same band where any pair does, and of those takes the pair with the most cp2 current, then the bandwidth centred nearest 3 MHz. A crossing that no kept pair meets no longer steers the choice: coming nearest to the slow cold crossing drove cp2 to its lowest code at ss, where the lock offset then reached 100 ps against 40. A band that only crossings locked in (band 4 with the resistors at 0.85x, band 7 with them at 1.15x) keeps 5 % there, because less cp2 buys margin only at the cost of static offset in lock. Bands between the fitted ones are interpolated. The least margin of the chosen pairs was 16.0 % and 16.3 % at tt and ss; at ff no pair kept 15 %, and the best kept 14.8 % (fits of commit 1524c42).

The cost is in the integral path. At the fast corner only cp2 at its lowest code keeps the peaking, and the bleed and leakage of the active cell then need a larger static offset: `lock_offset_max_ps` is 37.4 ps there against the limit of 40, and 31.6 ps at typical (cp2 at 0.25x). The pump bench's static phase error is taken before trim, with cp2 at its nominal code. A linearised branch (R3-3) would let cp2 run higher and take this margin back.

A planted fault, `tests/faults/bleed_wrong_rail.patch`, swaps the current-source nodes of the two bleed switches in the storage cell, and must fail `clean_handover`. In the CI check of commit e6bed10 signoff's fault run gave 16, 16 and 10 mid-swing clamps at typical, slow and fast over the 50 us run (largest offsets 64.0, 17.4 and 127.0 ps), against none clean. In the check of commit 9d152dc the fast run had stopped because the pulse-width deck found no operating point (see the note "Planted bleed fault stopped the model bench at the fast corner"); every node of that deck is now shunted by 1 TOhm. Earlier runs of the patched copy are recorded in `doc/records/model-fault-bleed-CORNER.txt`.

The model bench also prints the jitter estimate (see Jitter estimate).

### Cold start

The model bench runs `sdpll_logic` in Icarus under cocotb (`logic/tb/test_cold_start.py`) against the plant in `logic/tb/model_plant.py`, which steps the fitted loop from edge to edge with the logic's band, preset, en and trims. While preset is high, the ring runs at the mid-code frequency of the band the logic sets, and the PFD is held. Once en rises, the plant runs the model's equations at the fitted band (a tri-state PFD pairs the reference and fb edges, and each pair moves prop and the cells as one cycle of `model.Loop`). A test holds the plant's fb edges within 0.05 ps of `model.Loop` over 300 cycles. The run has two stages. The search stage runs the logic's band search alone, and whenever the logic trials a band whose mid-code frequency is not yet known, that band is measured in its own ring transient (as above) and the stage is run again. A band step settles far more slowly than a code step (in one transient that stepped through every band with 2 ns of settling, band 8 read 7.8 MHz below its own transient at tt and was still rising), so each band has a transient of its own. The ring table is then fitted at the band the logic chose, so the table always follows the logic. The lock stage repeats the same search against the whole fit, writes `TRIM_TABLE` from `sdpll/trim_table.py` and runs on to LOCKED, and lock must then hold for 1024 reference cycles. `cold_lock_us` is the time from the rising edge of enable to the last rising edge of the lock output. The stages are bounded at 3000 and 8000 reference cycles from enable, which covers the whole ACQUIRE time-out. A cold start that fails a check prints no `cold_lock_us` and gives its reason on stderr, and the other figures still print. A testbench that cannot run or leaves no readable result also makes the bench exit 1.

At tt_0v70_25c (`python3 benches/model.py --corner tt_0v70_25c`, outside signoff) the logic trialled bands 8, 4, 6 and 5 and chose band 5, as `search_band` does on the same measurements. The lock output rose 9.30 us after enable (5.21 us to the end of the search, 4.09 us in ACQUIRE), and LOCKED followed at 9.57 us. The cold start took 24 CPU seconds, and the whole bench 384 and 342 in two runs (the bench without the cold start took 331 on the same shared machine that hour, against 255 in the CI check of commit 9d152dc). The other figures did not change. Runs of the same command at the other corners gave:

| corner | bands trialled | band | lock output | LOCKED | cold start CPU |
|---|---|---|---|---|---|
| tt_0v70_25c | 8, 4, 6, 5 | 5 | 9.304 us | 9.570 us | 24 s |
| ss_0v665_125c | 8, 10, 11, 12 | 11 | 9.304 us | 9.570 us | 23 s |
| ff_0v735_m40c | 8, 4, 2, 1 | 1 | 10.584 us | 10.850 us | 24 s |

The times fall on whole reference cycles of the logic's own schedule. Each search trial takes 320 cycles and the lock output waits for the 1024-cycle count test after the loop has pulled in, so two corners that trial the same number of bands lock at the same time, and the fast corner's fifth trial (the neighbour band) adds 1.28 us.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter of sdpll is an estimate from simulated sensitivities and device noise, never a measurement of a noiseless run. The model bench makes it at every corner, at the locked band and the settled code for 4.0 GHz, in four steps.

1. Impulse sensitivity. Two transients of the ring and the bias's rail feeders (trap, 200 steps a cycle), run side by side, kick each of the five stage nodes and the rail with 20 charges of 5 fC in all (20 fC on the rail), alternating in sign, each 2 ps long and three cycles apart at golden-ratio phases. The bias's core and pump references do not see the ring, so these decks leave them out and hold mf at the bias's own operating point. Against the single deck of the whole bias in the CI check of commit b1ab127 at tt_0v70_25c, this moved the stage sensitivities by under 0.6 % and the rail's by 0.3 %, and took 123 s of wall time and 238 s of CPU against 258 s of both (scratch runs on the same model fit). The lasting shift of every kick is read by one least-squares fit of each node's rising and falling edge trains (a slow polynomial plus one step a kick, with the cycle after each kick left out), and the ten trains are averaged. The stage kicks are pooled by their phase after their own node's rising edge, since the five stages are alike, which gives each stage node's sensitivity h(t) in rad/C at 60 points of the cycle.
2. Device noise. `.noise` (default solver) runs on copies of the ten stage transistors, each held by ideal sources at the node voltages of one of the 60 points, and returns each device's drain current noise from 1 MHz to 100 GHz. The white part is the density at 100 GHz, and the flicker part the excess over it at each offset. Every other element that feeds the ring's rail is run in a second `.noise` deck with the rail held at its running voltage through an ammeter: the bias, the cell branches, the prop device with cp1 and its divider (so prop's noise reaches the rail through Kprop), and the active storage cell with cp2, whose b is held only at DC by an inductor (so b's noise reaches the rail through Kb). cp1 with up and dn both on and cp2 with up on run in two small decks of their own.
3. Phase noise. A stage device between nodes d and s adds S_phi(f) = <(h_d - h_s)^2 W(t)> / (2 pi f)^2 for its white density W(t) and (<(h_d - h_s) sqrt(F(t, f))>)^2 / (2 pi f)^2 for its flicker density F(t, f), the cyclostationary form of "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee), Section IV, with flicker entering through the mean of h (Gamma_dc). S_phi is one-sided (twice L(f)), from the phase's diffusion. A stationary source into the rail adds |H_0|^2 S(f) plus the noise at the first four harmonics of the ring folded down by |H_n|^2, H_n being the Fourier coefficients of the rail's h. cp1's noise while on is referred to the PFD as a timing noise of density W w / (I^2 f_ref) for its white part, w being its pulse at the model's steady-lock offset. cp2 moves only the active cell, so its noise while on is a charge on b, seen through Kb. The reference is taken to have a flat floor of -150 dBc/Hz at 250 MHz; it is the one source that is not simulated.
4. Loop. Each source at the ring is shaped by |1 - H|^2 and each at the PFD by N^2 |H|^2, with H the model's linear loop at the table's trims and the settled position. The spectrum is integrated from 1 to 100 MHz over both sidebands, and `jitter_rms_ps` is its RMS in time at 4.0 GHz. `jitter_ssc_rms_ps` adds the MASH 1-1's quantisation noise on the triangle through |H|^2, from 65536 divider cycles of `sdpll/mash.py` against the exact fraction, so that the triangle's intended frequency is left out.

The reference buffer and the PFD are referred to the PFD in the same way (`sdpll/edge_noise.py`). One transient of refbuf, the PFD and both pumps kicks every node of the reference path (to the rise of up) and of the feedback path (to the fall of dnb) at five times along the edge, which gives each node's timing sensitivity in s/C. An empty kick at each time is subtracted, because ngspice's step cut at a kick's corners alone moved an edge by up to 64 fs (note "Edge noise kicks on refbuf and the PFD"). `.noise` on copies held every 2 ps along a quiet edge gives the devices' densities. A path's white variance per edge is the integral of (h_d - h_s)^2 W / 2, sampled once a reference period, and its flicker the square of the integral of (h_d - h_s) sqrt(F).

Every run checks the rail's mean sensitivity over 2 pi against the ring's df/dI, which the rail deck measures as the cell step over one branch's current (`rail_dc_check` is their ratio), and the model bench logs every device's share of the jitter, the largest first, so that the next changes to the bias and the ring can be judged device by device. The divider's and the output buffer's own edge noise are not in the estimate yet (`jitter-divider` in `signoff/pending`).

### Figures

The figures below are an estimate, from the model bench's runs in the `signoff run` of the CI check of commit d7c6e9b: the ring's impulse sensitivity and every device's `.noise` on the schematic, shaped by the model's linear loop fitted at the same corner. Each group is the RMS jitter from 1 to 100 MHz that its sources alone give after the loop; the groups add in power to the total.

| figure, ps unless stated | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|
| jitter, spread off (`jitter_rms_ps`, limit at most 5) | 1.07 | 0.96 | 1.28 |
| jitter, spread on (`jitter_ssc_rms_ps`) | 3.72 | 3.69 | 3.66 |
| bias: core, filter, replicas, amplifiers and band sources into the rail (`jitter_bias_ps`, project row at most 1) | 0.875 | 0.806 | 0.954 |
| of it the core filter's resistor Rfilt (`jitter_filter_ps`) | 0.269 | 0.171 | 0.379 |
| ring stages (`jitter_stages_ps`) | 0.433 | 0.457 | 0.452 |
| prop device, cp1's divider and cp1 off (`jitter_prop_ps`) | 0.373 | 0.171 | 0.661 |
| active storage cell and cp2 off (`jitter_cell_ps`) | 0.084 | 0.072 | 0.095 |
| cell branches (`jitter_branches_ps`) | 0.180 | 0.111 | 0.214 |
| cp1 and cp2 while on (`jitter_pumps_ps`) | 0.112 | 0.069 | 0.162 |
| refbuf and PFD edges (`jitter_edges_ps`) | 0.042 | 0.074 | 0.025 |
| reference, -150 dBc/Hz taken (`jitter_reference_ps`) | 0.054 | 0.057 | 0.051 |
| free-running ring at 1 MHz (`ring_l1mhz_dbc`), dBc/Hz | -89.9 | -91.4 | -88.3 |
| stage Gamma_rms, Gamma_dc | 0.610, 0.387 | 0.512, 0.279 | 0.692, 0.452 |
| rail's mean sensitivity against its df/dI (`rail_dc_check`) | 0.982 | 0.896 | 0.983 |
| model bench CPU time, estimate and supply steps included | 575 s | 561 s | 652 s |

The largest single sources at tt in the same check are the band replica's sink and source (Nvbsink 0.45 ps, Nvbsource 0.34), the base band source (0.30), Rfilt (0.27) and cp1's divider resistors (0.25 each). The replicas' noise is thermal and reaches the rail times their mirror ratio, which was 4 before the replicas were made three times larger to bring the bias group under the project row's 1 ps (note "Band replica's noise kept the bias group above 1 ps"). Before the bias was rebuilt, the same estimate gave 17.30, 14.82 and 16.93 ps, more than 99 % of it the unfiltered core's and replicas' noise. Spread on adds the MASH's quantisation noise, about 3.6 ps on its own after the loop.

### Cross-check

The white part of the estimate is checked outside CI by `make jitter-check CORNER=...` (`benches/jitter_crosscheck.py`, recorded in `doc/records/jitter-crosscheck-CORNER.txt`). The bench runs the ring and bias at the settled code (trap, 200 steps a cycle) with a seeded trrandom current across each of the ten stage devices. Each current is held for 1.25 ps a sample and scaled over the cycle to its device's own white density from `.noise`. The slope of var(t[n+N] - t[n]) over N = 2 to 100 cycles is compared with the prediction c T / (2 (2 pi f0)^2), and the two must agree within 1.5 times. At tt_0v70_25c, over 4000 cycles with seed 4027 (commit 1712175), the run measured 1967 fs^2 a cycle against 2028 fs^2 predicted, a ratio of 0.97 with about 10 % statistical scatter. The same deck with silent sources gave a numerical floor of 26 fs^2 a cycle. The run took 97 CPU minutes. The estimate is sensitive to the phase of h against the device densities, since a shift of 0.01 cycle moves c by about 20 %, so the bench measures that offset at every edge and predicts at it (note "Jitter cross-check noise envelope out of phase with the ring"). As a DC check, mean h / 2 pi reads 5 % (rail) and 12 % (n1) below the df/dI measured with a small DC current. The check does not test the `.noise` densities themselves, nor the flicker part.

## Range crossings

Each block's shortest bench can be run outside CI at a crossing of the range: every bench takes `--temp`, `--vdd`, `--rscale` and `--cscale` after `--corner` (they are refused under signoff), for example `python3 benches/ring.py --corner ff_0v735_m40c --temp 125`. The crossings are the ss models at -40 C, the ff models at 125 C and 0.665 V, the ff models at 125 C and 0.735 V (where band 0 runs highest, R5-2), and tt with the resistors at 0.85x and the capacitors at 1.10x, and the reverse. The logs are in `doc/records/crossing-BENCH-CROSSING.txt`, each with its command and commit. All figures are schematic runs, and the model's figures come from the model fitted at the crossing.

The ring bench ran at every crossing with the bias of unit instances (commit 744c5de, at the lowest priority beside that commit's CI check):

| ring bench row | limit | ss, -40 C | ff, 125 C, 0.665 V | ff, 125 C, 0.735 V | tt, R 0.85x, C 1.10x | tt, R 1.15x, C 0.90x |
|---|---|---|---|---|---|---|
| band cover, low and high end, GHz | at most 3.6, at least 4.4 | stopped | 3.236, 6.712 | 3.334, 6.771 | 2.790, 6.285 | 2.479, 5.613 |
| worst of eight mismatch seeds, band 0 and band 15, GHz | at most 3.6, at least 4.4 | stopped | 3.346, 6.585 | 3.458, 6.636 | 2.927, 6.181 | 2.634, 5.475 |
| band overlap | at least 0.25 | stopped | 0.346 | 0.347 | 0.349 | 0.350 |
| cell step, % | at most 0.5 | stopped | 0.390 | 0.370 | 0.437 | 0.426 |
| rail current at the end of PRESET, % | at most 0.5 | stopped | 0.162 | 0.151 | 0.125 | 0.126 |
| replica amplifiers' phase margin, degrees | at least 45 | stopped | 76.0 | 73.9 | 75.1 | 70.3 |
| hold room, MHz | at least 0 | stopped | -66.7 | -73.5 | -10.0 | +33.3 |
| Kprop at the locked band, GHz/V (not a limit) | | stopped | 1.87 | 2.22 | 1.40 | 1.75 |

At the ss models and -40 C the run stopped in its first band: band 0 runs near 2.05 GHz there, and the bench's 1.9 ns window held only three rising edges, one fewer than its frequency measurement needs. The window was chosen when band 0 ran above 2.16 GHz at every point; the larger band step of the rebuild took it lower. That crossing's ring rows are unmeasured (`crossings` in `signoff/pending`).

The model was fitted at the four older crossings with the rebuilt bias (commit 1524c42), and `benches/trim_table.py` chose the table from those fits and the corners' (see Model figures). At the table's codes:

| model row | limit | ss, -40 C | ff, 125 C, 0.665 V | tt, R 0.85x, C 1.10x | tt, R 1.15x, C 0.90x |
|---|---|---|---|---|---|
| locked band, trims | | 10, (12, 6) | 2, (1, 0) | 4, (4, 2) | 7, (4, 4) |
| Kprop, GHz/V (not a limit) | | 1.06 | 1.89 | 1.41 | 1.75 |
| bandwidth after trim, least and largest, MHz | 2 to 4 | 4.69, **5.44** | **1.54**, 1.97 | 2.60, 3.26 | 3.01, 3.76 |
| peaking after trim, dB | at most 1.5 | 0.97 | **1.58** | 1.42 | 1.41 |

The slow cold crossing now locks in band 10 with the slow corner, whose Kprop at 125 C is 0.60 GHz/V against 1.06, and the fast crossing at 0.665 V locks in band 2 with the fast corner (1.89 against 3.31 GHz/V). No trim pair of a band-indexed table meets both fits of such a band, so the table keeps the corner's own choice and both crossings miss (`crossings` in `signoff/pending`). A trim that follows Kprop itself, or the NMOS pair on prop that the plan asks for (R3-1), is the fix. The pump and divider benches and the model's lock offset and cold start were not rerun at the crossings with the rebuilt bias; their earlier records predate it.

## CPU time

Every batch ngspice run goes through a run cache in `build/spice_cache` (`cached_run` in `sdpll/spice.py`). Its key is the deck and what the deck reads: every line outside subcircuits, in the deck and in each file it includes, and of the subcircuits only those that the deck instantiates, directly or through another; comment lines are left out. A run whose key has already run, with every check of the runner passed, takes that run's log and the files that its own `wrdata` and `write` commands name, and its folder holds a note `STEM.cached` that names the key. ngspice gives the same output for the same deck at one thread, so a figure is the same either way. The loop bench thereby takes most of its block fits from the model bench at the same corner, and a planted fault's copy of the project (the Makefile points it at the same cache) runs again only the runs whose circuit the fault changes. One key runs at a time, under a lock, so a bench that asks for a run another bench is making waits for it. Each model and loop bench logs how many runs it took from the cache. `SDPLL_SPICE_CACHE=off` turns the cache off, and the interactive runs that report their progress (among them the loop's settling and transistor runs) never use it.

`signoff run` starts eight benches at a time on eight cores, and each runs one to four ngspice runs, so in the first half of the spec stage the machine runs two to three times oversubscribed and a bench's wall time is two to three times its CPU time. In the CI check of commit ff16bfc on this machine, the ring bench at tt and the model bench at every corner ran past their time-outs of 45 and 20 minutes, as the model bench at tt did in the landing check of commit 192cc66 on the CI machine, and the model bench at tt ran past 20 minutes again in a check of commit af334f4 here, which was stopped then. The time-outs in `signoff/sdpll.toml` are watchdogs on wall time for a bench that hangs, and they are now 80 minutes for the ring bench and 40 for the model bench (note "Model and ring benches ran past their time-outs under load"). The architecture's CPU budgets stay the figures that are held, and the benches over them stay in `signoff/pending`.

A CI check of commit 4a4f103 on this session's machine (fresh clone, empty HOME, 8 cores, nothing else running) took 89.4 minutes and ended SIGNOFF FAIL in the planted faults alone. Its spec stage (4578 s) ended OPEN, with every failed row on the pending list. The bleed fault's model run at tt then read back a file that the run cache had stored half-written, which commit 51c3a7e fixed (note "Run cache stored another run's half-written file"); no whole check was run after that fix. In that spec stage the ring bench took 3575, 3419 and 4061 s of CPU at tt, ss and ff (51 to 57 minutes of wall time), the model bench 1480, 1473 and 1426 s (24 to 25 minutes), the loop bench 2974 to 3713 s with its block fits from the cache (44 to 54 minutes), and the divider 803 to 1199 s. This machine gives a run about twice the CPU time of the machine of the check of commit 744c5de below, and on it the loop bench had taken 5374, 4556 and 5863 s in the check of commit ff16bfc, before the held mf and the cache.

Each bench prints its own CPU time as `cpu_s`. The figures are from the CI check of commit 744c5de on a fresh clone with an empty HOME and 8 cores of this machine, against the budgets of the architecture. Five ring bench runs at the range crossings ran beside it at nice 19 (the lowest priority), so its times are a little long.

| bench | budget a run | CPU a run (tt, ss, ff) | runs in CI |
|---|---|---|---|
| ring | 20 min | 1764, 1680, 1998 s | one a corner, two workers: the sweep, the supply, temperature and power-up runs, the replica loop gain and 16 mismatch runs |
| pump | 2 min | 49 to 80 s | one a corner and temperature (nine) |
| divider | 6 min | 394, 374, 542 s | one a corner with four ngspice runs side by side, and one a corner for the planted fault |
| model | 10 min | 689, 680, 727 s, the mismatch seeds and the jitter estimate included | one a corner with up to four ngspice runs side by side, and one a corner for the planted fault |
| loop | 50 min | 2616, 2160, 2935 s | one a corner: block fits, then the settling run and the lead segment side by side, then the locked segment |
| logic | 5 min | 20.1 s | one, and one for the planted fault |

The spec stage of that check took 49.1 minutes (2945 s), against 44.1 in the check of commit d7c6e9b, which took 58.4 minutes in all. The rise is the ring bench: the bias grew from 53 to 138 transistors, every ring deck carries them, and the 16 mismatch runs and the power-up's load fit were added, so the ring bench went from 18 to 28 to 33 CPU minutes a corner, over its 20-minute budget (`ring-cpu` in `signoff/pending`). The model bench is over its budget at every corner, the divider bench is over its budget at every corner, and the three loop benches started behind the ring, pump and divider runs, since `signoff run` starts its runs in the order of the rows, eight at a time. The check of commit b1ab127, which holds the fix of the printed log lines (commit 4892a8f) and these records, was started on its own, and its outcome is recorded in the closing note of the matching issue; the faults stage of the check of commit 744c5de was stopped for it. Under `taskset -c 0,1`, CI on a fresh clone of commit b8fad08 with an empty HOME took 188.6 minutes (11319 s) and passed: 9228 s of spec stage and 1941 s of faults. signoff ran two benches at a time there, and their CPU in the spec stage summed to 301 minutes (the loop bench 135, the ring 95, the model 37, the divider 23, the pumps 9), so the two cores were busy throughout. That is over the 100 minutes that the design review's R5-5 asks (`ci-two-cores` in `signoff/pending`). A check of commit 79ad606 (the kick decks, the mismatch retry and the divider's new top) passed in 66.7 minutes: 3142 s of spec stage and 711 s of faults. It is no eight-core figure, since it ran on six cores beside the two-core check for its first 30 minutes and on all eight after. Its ring bench took 1781, 1718 and 1981 s of CPU, its model bench 670, 669 and 689 s, and its loop bench 2381, 1961 and 2692 s at tt, ss and ff. The other six cores carried helper runs during it and, in its faults stage, the CI check of a later commit.
