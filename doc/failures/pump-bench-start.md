# Pump bench start from the operating point

## What was seen

At tt_0v70_25c and -40 C, the run of the pump bench with 12 mV threshold offsets stopped at seed 4 with "Transient op failed, timestep too small". The nominal and seeds 1 to 3 passed. The operating point of the whole bench, with the PFD, cp2 and both cells solved together from scratch, therefore decided whether a seed passed.

## Cause

The bench solved the operating point of every seed from no starting guess. The PFD alone needs several seconds of gmin stepping even at the nominal. With offsets at -40 C, gmin and source stepping can both fail, and ngspice then gives up in its transient operating point.

## Fix

Every transient now starts from a `.nodeset` that holds a solved operating point, and `.ic` holds each cell at its level. The nodes come from a small deck of each seed (bias feeding cp2 directly, the PFD outputs held idle and each cell held by a source), so the bias lines start at the values of that seed. The PFD nodes come from one solve of the nominal deck with en low, because the PFD operating point costs about 5 s. A failure in either deck or in the transient still fails the bench.

A start with `uic` from the same nodes was tried and is not used, because it leaves the internal nodes of the devices at zero. In the nominal run at tt_0v70_25c and 25 C, the change per cycle of the cell above its threshold inside the dead zone became -0.26 mV instead of +0.17 mV and had not recovered after 50 ns. The `.nodeset` start reproduces the old result exactly (static offsets +8.66 and -12.04 ps).

## Runs

With the `.nodeset` start, tt_0v70_25c at -40 C (SIGNOFF_* set by hand, header with `.temp -40`) passed the nominal and seeds 1 to 6, including seed 4, at 46 s of CPU.

## Not covered

The full 30 seeds and the ss_0v665_125c and ff_0v735_m40c corners were not run with this version.
