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

RESULTS_TABLE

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

The other benches run the same way (`make ring`, `make pump`, `make divider`, each with `CORNER=`). `make doubled` reruns the binding benches with every wire load doubled.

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

A full transistor loop takes far more than 30 minutes a corner here (about 26 ms of CPU per time step with 1200 devices), so the loop bench uses the two-run form. The settling run has the PFD, both pumps, the storage array, the bias and the reference buffer on transistors, and a ring and divider fitted to fresh ring-bench runs at the same corner. It starts with the array one cell below its settled code, prop at VDD/2 and the reference leading by 100 ps, and runs 280 reference cycles. The transistor run has every block on transistors. It starts from the settled run's codes and voltages, with the reference leading by 100 ps, and runs ten reference cycles. Each figure of the loop bench names its run in the bench's output.
