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

## Results

Every figure below is from a schematic run (transistors, estimated wire loads, no layout). The loop figures come from the loop bench's two runs, described under "Transistor loop": the settling run rests on a ring and divider fitted at that corner, and the transistor run has every block on transistors. The model, the logic bench and the flow are not built yet, so their rows stand in `signoff/pending`.

| row | limit | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c | run |
|---|---|---|---|---|---|
| band cover, low end | at most 3.6 GHz | 2.795 | 2.327 | 3.440 | ring bench |
| band cover, high end | at least 4.4 GHz | 5.965 | 4.569 | 7.572 | ring bench |
| band overlap | at least 0.25 | 0.311 | 0.316 | 0.310 | ring bench |
| cell step, every cell of every band | at most 0.5 % | 0.403 | 0.376 | 0.432 | ring bench |
| Kprop (signed, not a limit) | | 1.45 GHz/V | 0.50 GHz/V | 3.20 GHz/V | ring bench |
| supply drift at a fixed band and code, 35 mV (not a limit) | | 105 MHz | 120 MHz | 118 MHz | ring bench |
| static phase error, worst of -40, 25 and 125 C with 30 seeds | at most 40 ps | 19.3 | 23.0 (25 C failed its operating point) | 16.6 | pump bench |
| divider miscounts, 66 fixed cycles and 60 MASH cycles | 0 | 0 | 0 | 0 | divider bench |
| loop locked | 1 | 1 | 1 | 1 | loop settling run |
| fb-to-ref offset in lock (not a limit) | | 9.2 ps | 3.9 ps | 6.2 ps | loop settling run |
| array movement from half a cell below the settled code | at least 0.25 cells | +0.46 | +0.51 | +0.44 | loop settling run |
| reference spur of the settling run (not a limit) | | -62.4 dBc | -63.4 dBc | -57.4 dBc | loop settling run |
| reference spur | at most -33 dBc | -50.3 | -59.4 | -43.9 | loop transistor run |
| ring edges between fb edges | 16 | 16 | 16 | 16 | loop transistor run |
| fb period shortening after a 100 ps lead | at least 1 ps | 6.11 | 2.62 | 12.95 | loop transistor run |
| power | at most 14 mW at typical | 2.28 | 2.59 (not a limit) | 2.16 (not a limit) | loop transistor run |

Every figure in the table is from the `signoff run` of the CI check of this landing, on a fresh clone. In the transistor run the measured lead at the PFD input was 99.5, 99.6 and 100.4 ps at typical, slow and fast, and the fb edges before en rose matched the en-low pass exactly. The full divider run over 1000 MASH cycles gave 0 miscounts in 1044 cycles at typical (`doc/records/divider-full-tt_0v70_25c.txt`).

Open items of this landing, each also in `signoff/pending`:

- The ring moves 105 to 120 MHz for a 35 mV supply step at a fixed band and code, which is close to the array's room. The bias is not yet supply independent.
- Kprop spreads from 0.50 to 3.20 GHz/V over the corners, beyond the pump trim range.
- The pump bench takes 168 to 249 s of CPU a corner and temperature in the CI check, against a budget of 120 s. Runs outside signoff with the current bench take 113 to 163 s (see Pump bench).
- The pump bench failed its nominal operating point at the slow corner at 25 C in the CI check. The bench now solves the PFD alone first, and the run outside signoff passes there.
- The divider bench checks 60 of the 1000 MASH cycles in CI.
- The model, the logic and its bench, the flow, the jitter estimate and the doubled-wire-load run are not built yet.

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

The other benches run the same way (`make ring`, `make pump`, `make divider`, each with `CORNER=`). `make doubled` reruns the binding benches with every wire load doubled, and `make divider-full CORNER=...` runs the divider over all 1000 MASH cycles and records the result in `doc/records/`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a block, the parents `storage_array`, `divider` and `sdpll`, and `wire_scale.sp` |
| `circuits/behavioural/` | behavioural twins of the PFD, pumps and array for the behavioural loop deck |
| `benches/` | the command benches `ring`, `pump`, `divider` and `loop`, and the behavioural loop |
| `logic/` | SystemVerilog: MASH 1-1 modulator and triangle generator |
| `sdpll/` | ngspice runner, waveform measurements, MASH reference and the fitted ring and divider |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review table and design failure notes |

## Transistor loop

A full transistor loop takes far more than 30 minutes a corner here (about 25 ms of CPU per time step with 1200 devices), so the loop bench uses the two-run form.

The settling run has the PFD, both pumps, the storage array, the bias and the reference buffer on transistors, and a ring and divider fitted to fresh ring-bench runs at the same corner. It starts with the array half a cell below its settled code, prop at VDD/2 and the reference leading by 100 ps, and runs 240 reference cycles. The figures `locked`, `offset_mean_ps`, `array_cells_moved` and `settle_ref_spur_dbc` come from this run, so they rest on the fitted ring and divider.

The transistor run has every block on transistors. It starts from the storage voltages that put the fitted ring at 4.0 GHz, which is the code the settling run heads for, with prop at VDD/2, so it runs beside the settling run rather than after it. A first pass of the deck holds en low for 24 ns with the reference pad at rest. The second pass repeats it, with the first reference edge placed 100 ps before the second-to-last fb edge of the first pass, and en released half a reference period earlier. It then runs ten reference cycles. Because both passes are the same circuit from the same state until en rises, the led fb edge is one that the first pass has already shown. The bench stops unless the two fb periods around that edge lie within 10 ps of 4 ns (so the ring starts within 0.25 % of lock), the fb edges before en rose agree within 0.5 ps, and the measured lead is 100 ps within 20 ps. The figures `div_count` (ring edges between consecutive fb edges after the first fb period that follows the lead), `fb_period_shortening_ps` (that first period against the same period with en low), `ref_spur_dbc` and `power_mw` come from this run. The spur and the power are taken over its last eight reference periods, and the spur comes from the ring's edge times, detrended by a quadratic fit, with the component at 250 MHz setting the sideband level.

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
| tt_0v70_25c | -40 C | 15.013 | 10.887 | +0.946 | +87.491 | 136.1 |
| tt_0v70_25c | 25 C | 19.777 | 11.998 | +4.669 | +115.535 | 125.4 |
| tt_0v70_25c | 125 C | 21.061 | 14.098 | +15.282 | +127.270 | 120.1 |
| ss_0v665_125c | -40 C | 16.816 | 12.749 | +1.476 | +43.820 | 148.8 |
| ss_0v665_125c | 25 C | 21.279 | 15.447 | +4.139 | +65.561 | 126.3 |
| ss_0v665_125c | 125 C | 23.807 | 16.738 | +14.108 | +96.278 | 113.4 |
| ff_0v735_m40c | -40 C | 13.142 | 8.326 | +1.305 | +131.269 | 162.7 |
| ff_0v735_m40c | 25 C | 15.758 | 11.089 | +8.060 | +155.862 | 156.1 |
| ff_0v735_m40c | 125 C | 17.907 | 11.643 | +14.913 | +167.108 | 113.4 |

These figures come from the schematic, each from `python3 benches/pump.py --corner CORNER --temp T` with one worker, run outside signoff on a host shared with other runs. Every point meets the specification's limit of 40 ps, and the drift is positive at every point, so the resting partner is pushed toward its own rail. The CPU time meets the budget of 120 s at two points of nine and reaches 163 s at the fast corner and -40 C. Seeds whose zero needs extra cycles take most of the excess.

## CPU time

The CI check of this landing ran on 8 cores. Each bench prints its own CPU time as `cpu_s`.

| bench | CPU a run | wall a run | runs |
|---|---|---|---|
| ring | 1491 to 1681 s | | one a corner, two workers |
| pump | 168 to 249 s | | one a corner and temperature (nine) |
| divider | 884 to 932 s | | one a corner, two workers, and one a corner for the planted fault |
| loop | 5510 s (ss), 6601 s (tt), 7166 s (ff) | 3494 s (ss), 3951 s (tt), 3892 s (ff) | one a corner, the settling and transistor runs side by side |

The whole CI check took 99 minutes (5919 s, exit 0, `SIGNOFF OPEN`), against the aim of 30 and the limit of 120. `signoff run` starts the loop runs after the ring, pump and divider runs, and the last of them started about 25 minutes in, so the loop bench is the critical path. The planted fault then reruns the divider bench at each corner. The settling run, about 55 CPU minutes at typical, is the next CPU task.
