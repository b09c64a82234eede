# Transistor segments start with mf kicked by about 1 mV

## What was seen

The loop bench's trial en-low pass at ff_0v735_m40c measured the transistor ring 12600 ppm faster than the fitted ring at the same storage voltages with the threefold replicas of commit 28f0bf7, against 3860 ppm with the replicas of commit bf1d29e, and 8160 ppm at tt_0v70_25c. A copy of the trial deck that wrote the bias's nodes showed mf at 0.28905 V at the start, 0.28993 V after 1 ns and there for the rest of the pass, while m settled at 0.28902 V. In the bias's own operating point mf sits about 70 uV below m.

## Cause

The transistor decks start with `uic`. Nodes whose capacitance is mostly the devices' own do not start at their `.ic` values (the replica drains vbrep and vcrep started near 0 V and m near 0.26 V although each had its operating-point value in the `.ic` line), so they swing in the first nanosecond and kick mf through the gate capacitance of the mirror sinks. Cfilt then holds the kick for the filter's time constant of about 64 us, and 0.9 mV on mf moves the rail current by about 2 %. The larger replicas put three times the gate capacitance on mf. Starting every node of the bias from its operating point at the fitted ring's rail voltage gave the same ratio (12530 ppm at ff), so the `.ic` values are not the cause.

## Fix

None in this change. The correction pass already sets the storage voltages for 4.0 GHz times the measured ratio, so both transistor segments still start within 10 ps of a 4 ns fb period, but they run with mf about 0.9 mV high and the active cell 3.5 cells lower than the fitted ring's code at ff.

## Runs

`benches/loop.py` functions `fit_blocks` and `enable_low_pass` at tt and ff outside signoff, and the probe copy of the ff trial deck, each at commit 28f0bf7.

## Not covered

A start that holds mf to its operating point, or an operating point that solves with the ring and divider in place of `uic`, was not tried. The loop bench's power and spur figures carry the 2 % of extra rail current.
