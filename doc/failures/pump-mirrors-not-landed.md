# Pump mirrors rebuilt from degenerated units, not landed

## What was seen

With 12 mV sigma on every transistor of the bias, cp1, cp2, a storage cell and the ring, the model bench's eight seeds moved Icp1 by x0.32 to x1.71 and Icp2 by x0.25 to x2.17, while the bias's outputs into the pumps stayed within x0.90 to x1.11. The bandwidth after trim ran from 1.07 to 5.01 MHz and the peaking reached 4.31 dB (CI check of commit 744c5de). Offsets on one block at a time gave these spreads at tt_0v70_25c:

| block | Icp1 | Icp2 |
|---|---|---|
| cp1 | x0.51 to x1.79 | |
| cp2 | | x0.49 to x1.45 |
| storage cell | | x0.80 to x1.27 |
| bias | x0.87 to x1.01 | x0.89 to x1.01 |

## Cause

Every current-setting device of cp1 and cp2 is a single instance at a gm/I of 13 to 30 per volt, so 12 mV on one device moves its current by 12 to 34 %. In cp1 the trim comes before the NMOS mirror, which then runs at 0.44x to 2.5x of its nominal density over the table's codes and corners, so a source resistor that fits at ss leaves almost no degeneration at ff. The storage cell's mirror has about 0.1 V of headroom and carries no resistor.

## Attempted fix

On branch h1 (commit b996616), in three recorded steps:

- cp1 trims its output legs instead of a mirror. Each leg copies a 15-unit reference at one density on source resistors of about 0.12 V, with its own trim and pump switches matched by replicas, and a local buffer drives the 49 switch fins a line (35 to 117 transistors).
- cp2's reference and trim mirror are degenerated units, and the vbp2 diode is fed by a fixed degenerated diode with trimmed legs (51 to 98 transistors).
- The storage cell's sink and source are two in series by three in parallel at 130 nm (24 to 28 transistors).

Summed device by device, one sigma then moves Icp1 by 2.7 % and Icp2 by 9.2 % at tt, against 42 % and 27 % before. The model's seed operating points on the fits of the CI check gave:

| step | tt: bandwidth, MHz; peaking, dB | ss | ff |
|---|---|---|---|
| 1, cp1 trimming its legs, cp2 rebuilt | 2.32 to 3.69; 1.585 | 2.47 to 3.73; 1.453 | two seeds with no operating point; 1.743 |
| 2, more units, the cell two by three at 120 nm | 2.32 to 3.58; 1.608 | 2.43 to 3.44; 1.522 | 2.11 to 3.29; 1.641 |
| 3, the cell at 130 nm, idle cp1 legs tied | 2.608 to 3.634; 1.463 | 2.771 to 3.574; 1.322 | 2.294 to 3.253 over seven seeds; 1.603 |

The pump bench at tt gave a static phase error of 15.4 ps against 14.6 ps before, and 99 CPU seconds against 61.

## Why it did not land

- A loop bench run at ff spent over 10 minutes in cp1's trim sweep of the block fits, against 20 s, as each code's operating point fell back to gmin and source stepping and a transient operating point.
- The CI check's settling deck at ff, rerun with the rebuilt blocks in place of the old ones (its initial conditions made for the old), stopped on a time step too small at 6 ns.
- cp1's trim is now linear, so codes away from the table's moved by up to 16 % at ss, and the trim table needs a refit from new fits.
- At ff seed 3 finds no operating point through the cell's bleed nodes, and seed 2 peaks at 1.603 dB, because the cell's own units run in weak inversion at -40 C.
- The pumps grew from 86 to 215 transistors, which lengthens the loop and pump benches.

The next step is to mend the first three, then land the rebuild with the loop bench run at every corner.
