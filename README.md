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

Every figure below is from a schematic run (transistors, estimated wire loads, no layout). The loop figures come from the loop bench's two runs, described under "Transistor loop". The model, the logic bench and the flow are not built yet, so their rows stand in `signoff/pending`.

| row | limit | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c | run |
|---|---|---|---|---|---|
| band cover, low end | at most 3.6 GHz | 2.795 | 2.327 | 3.439 | ring bench |
| band cover, high end | at least 4.4 GHz | 5.965 | 4.569 | 7.571 | ring bench |
| band overlap | at least 0.25 | 0.311 | 0.316 | 0.310 | ring bench |
| cell step, every cell of every band | at most 0.5 % | 0.403 | 0.376 | 0.432 | ring bench |
| Kprop (signed, not a limit) | | 1.45 GHz/V | 0.50 GHz/V | 3.20 GHz/V | ring bench |
| supply drift at a fixed band and code, 35 mV (not a limit) | | 105 MHz | 120 MHz | 118 MHz | ring bench |
| static phase error, worst of -40, 25 and 125 C with 30 seeds | at most 40 ps | 19.3 | 23.0 (25 C failed its operating point) | 16.6 | pump bench |
| divider miscounts, 66 fixed cycles and 60 MASH cycles | 0 | 0 | 0 | 0 | divider bench |
| loop locked, settling run re-analysed (see below) | 1 | 1 | 1 | 1 | loop settling run |
| fb-to-ref offset in lock, settling run (not a limit) | | 9.2 ps | 3.8 ps | 6.2 ps | loop settling run |
| array movement from half a cell below the settled code | at least 0.25 cells | +0.46 | +0.51 | +0.44 | loop settling run |
| reference spur, settling run re-analysed | at most -33 dBc | -62.5 | -63.4 | not re-analysed | loop settling run |
| divide count, power, proportional sign | | not measured | not measured | | loop transistor run |

The ring, pump, divider and loop figures are from the `signoff run` of the CI check of this landing, on a fresh clone. In that run the loop bench stopped in the transistor run's phase pre-run at typical and slow (its 13 ns were too short for the fb period to settle), so signoff got no loop figures there. The settling runs had finished, and the loop rows above were computed afterwards from their saved waveforms with the bench's own measurement code. They are schematic figures, but signoff did not judge them, and every loop row stays in `signoff/pending` until the transistor run is fixed. The fast-corner ff figures come from the bench's own output. The full divider run over 1000 MASH cycles gave 0 miscounts in 1044 cycles at typical (`doc/records/divider-full-tt_0v70_25c.txt`).

Open items of this landing, each also in `signoff/pending`:

- The ring moves 105 to 121 MHz for a 35 mV supply step at a fixed band and code, which is close to the array's room. The bias is not yet supply independent.
- Kprop spreads from 0.50 to 3.20 GHz/V over the corners, beyond the pump trim range.
- The pump bench takes 140 to 232 s of CPU a corner and temperature, against a budget of 120 s.
- The pump bench fails its nominal operating point at the slow corner at 25 C.
- The divider bench checks 60 of the 1000 MASH cycles in CI.
- The loop bench's transistor run stops in its 13 ns phase pre-run at typical and slow, so lock, divide count, power and the proportional sign are not yet judged by signoff.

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

## CPU time

The CI check of this landing ran on 8 cores. Each bench prints its own CPU time as `cpu_s`.

| bench | CPU a run | runs |
|---|---|---|
| ring | 1229 to 1373 s | one a corner, two workers |
| pump | 140 to 232 s | one a corner and temperature (nine) |
| divider | 723 to 747 s | one a corner, two workers, and one a corner for the planted fault |
| loop | about 50 minutes of settling run a corner, then the transistor run | one a corner |

The unit tests took 72 s. The loop bench is the critical path, so the CI check takes about 90 minutes against the aim of 30, well inside the 120-minute limit only while the loop stays near an hour. Shortening the settling run is the next CPU task.
