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
- The pump bench takes 168 to 249 s of CPU a corner and temperature, against a budget of 120 s.
- The pump bench fails its nominal operating point at the slow corner at 25 C.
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

## Model

The loop model (`sdpll/model.py`) steps the loop from one reference edge to the next. Each edge gives the PFD error dt, the fb edge minus the reference edge. The up or down pulse of cp1 moves prop away from its rest, and prop relaxes through the divider and Cprop, so a pulse of width dt adds the proportional step R Icp1 dt / T of "Low power, small die-size PLL using semi-digital storage instead of big loop filter capacitance", Section IV, equation 8, spread over the Cprop pole. An up pulse lowers prop and speeds the ring. cp2 passes only the net pulse, and each active cell moves by its own up or down current at its b, so an error inside the dead zone moves no cell. The bleed and leakage of the cell act over the whole period, toward the rail on the cell's own side of its threshold. The thermometer then hands the activity on as in Section II.A of the same paper: cell k is held at VDD while a[k-1] and a[k+1] are low, held at ground while both are high, and active while a[k-1] is high and a[k+1] low. A cell that is held from more than 50 mV off its rail counts as a mid-swing clamp.

The ring frequency is the table of the locked band over the cells on, where every cell counts with its share of branch current at its b, plus the frequency change for prop's deviation, taken from a table over prop's whole swing. The divider counts the modulus, which is 16 with spread off. With spread on, the MASH 1-1 of `sdpll/mash.py` runs on the triangle from 16.00 down to 15.92, and each modulus counts one cycle after the fb edge that launched it.

You can start the model from any band, b voltages, prop voltage and phase lead, and `model.phase_errors` returns the error of each reference cycle for the comparison with the transistor loop. Bandwidth and peaking come from the linear loop of the model's gains: Kprop, Icp1 R, the Cprop pole, half a reference period of delay and Ki = Kb (I2 / Cs) / N. Kb is taken at every position over which the active cell carries 10 % to 90 % of its branch current, and the largest Ki is doubled for the hand-over, when both cells move. Tests hold the linear transfer against the edge-by-edge model, both for a reference phase step (within 0.4 % RMS of the step) and for reference phase modulation at 1, 3 and 8 MHz.

### Fit

The model bench (`benches/model.py`) fits every table at the corner that it runs at. No gain is typed in.

| table | run |
|---|---|
| cp1 up and down current against prop, the prop divider's rest and resistance, and each cp1 trim code | DC sweeps of cp1 with the bias, and an AC point for the prop capacitance |
| cell up, down and static current against b, the threshold, and each cp2 trim code | DC sweeps of one active cell fed by cp2 and the bias, and an AC point for the cell's capacitance |
| share of one cell's branch current against its b | DC sweep of the ring with its rail held at its running voltage, and an AC point for the branch's gate load |
| cp1 and cp2 gate widths against dt | one transient of the PFD, cp1, cp2 and a cell over 21 reference edges with offsets from -150 to +150 ps |
| locked band | the band search as the sequencer runs it, one transient a trial band at mid-code |
| frequency over the code, and over prop at the code nearest 4.0 GHz | two transients of the ring and bias at the locked band, settling 1 ns a segment |

The bench takes the trim codes for the locked band from `TRIM_TABLE` in `sdpll/trim_table.py`, runs 1500 reference cycles to settle from the code for 4.0 GHz with a 100 ps lead, then 12500 cycles (50 us) of steady lock with spread off, and then one 32 us triangle with spread on. Spread depth is the span of the output frequency averaged over a sliding 1 us, and the profile error is its largest departure from the ideal 0.5 % triangle, fitted in offset and delay only.

Run it at one corner with:

```
make model CORNER=tt_0v70_25c
```

or `python3 benches/model.py --corner tt_0v70_25c`. Under `signoff run` it is the command bench `model`. The fitted tables are written to `model_fit.json` in the run folder for reading.

### Model figures

Every figure in this table is a model figure, from the model fitted at that corner by the model bench, except the area. The runs are `python3 benches/model.py --corner CORNER` on this landing, one at a time on one core, recorded in `doc/records/model-CORNER.txt`.

| row | limit | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|---|
| locked band (not a limit) |  | 5 | 11 | 1 |
| cp1 and cp2 trim codes from `TRIM_TABLE` (not a limit) |  | 8, 0 | 15, 0 | 0, 0 |
| Kprop at prop rest (not a limit) |  | 1.49 GHz/V | 0.53 GHz/V | 3.24 GHz/V |
| least bandwidth after trim | at least 2 MHz | 2.81 | 1.43 | 3.11 |
| largest bandwidth after trim | at most 4 MHz | 3.86 | 2.14 | 4.89 |
| largest peaking after trim | at most 1.5 dB | 2.00 | 2.52 | 2.89 |
| spread depth | 0.45 to 0.55 % | 0.489 | 0.497 | 0.487 |
| spread profile error | at most 5 % | 1.52 | 1.36 | 1.68 |
| largest fb-to-ref offset over 50 us, spread off | at most 40 ps | 16.4 | 29.2 | 9.8 |
| mid-swing clamps in the same run | 0 | 0 | 0 | 0 |
| analog area, an estimate (not a limit) |  | 5033 um2 | 5033 um2 | 5033 um2 |
| CPU time of the bench |  | 265 s | 218 s | 250 s |

The area is an estimate from the netlist: the fins and lengths of every device, the capacitors at 2 fF/um2 and the resistors at 500 Ohm a square and 100 nm wide, with no layout.

Peaking is missed at every corner, the least bandwidth at the slow corner and the largest bandwidth at the fast corner. The ring's cell branch is still the first landing's steep switch (half on at 0.45 V while the cell's threshold sits at 0.35 V at typical), so Ki varies about ninefold over the cell's travel, and Kprop still spreads from 0.53 to 3.2 GHz/V. The trims cannot reach 2 to 4 MHz with at most 1.5 dB of peaking with that swing. A sweep of continuous trim multipliers over the fitted gains of these runs finds the rows met with cp1 at 1.0x to 1.2x and cp2 at most 0.36x at typical, cp1 at 2.0x to 3.5x and cp2 at most 1.0x at slow, and cp1 at 0.35x to 0.65x and cp2 at most 0.2x at fast. A trim range of 0.5x to 3x for cp1 and 0.2x to 1x for cp2 would cover all three, with wz far below wc / 10. With a linearised branch whose Kb varies at most twofold over the cell, the present range of 0.5x to 1.44x may suffice, and `TRIM_TABLE` must then be chosen again from the model's gains.

A planted fault, `tests/faults/bleed_wrong_rail.patch`, swaps the current-source nodes of the two bleed switches in the storage cell. The patched copy gave 17, 17 and 10 mid-swing clamps at typical, slow and fast over the 50 us run, against none clean, and a largest offset of 69.4, 22.7 and 108.0 ps (`doc/records/model-fault-bleed-CORNER.txt`).

The cold-start lock time and the jitter estimate are not printed yet. The cold start needs the logic RTL under cocotb against the model, and the jitter estimate needs the ring's impulse sensitivity and `.noise`.

## CPU time

The CI check of this landing ran on 8 cores. Each bench prints its own CPU time as `cpu_s`.

| bench | CPU a run | wall a run | runs |
|---|---|---|---|
| ring | 1491 to 1681 s | | one a corner, two workers |
| pump | 168 to 249 s | | one a corner and temperature (nine) |
| divider | 884 to 932 s | | one a corner, two workers, and one a corner for the planted fault |
| loop | 5510 s (ss), 6601 s (tt), 7166 s (ff) | 3494 s (ss), 3951 s (tt), 3892 s (ff) | one a corner, the settling and transistor runs side by side |

The whole CI check took 99 minutes (5919 s, exit 0, `SIGNOFF OPEN`), against the aim of 30 and the limit of 120. `signoff run` starts the loop runs after the ring, pump and divider runs, and the last of them started about 25 minutes in, so the loop bench is the critical path. The planted fault then reruns the divider bench at each corner. The settling run, about 55 CPU minutes at typical, is the next CPU task.
