# One thermometer sample dropped lock or failed calibration (R4-3)

## What was seen

In the logic bench, a[3] forced to 0 for one reference cycle in LOCKED dropped lock and set `lost`, and a[1] forced to 0 for one cycle in ACQUIRE sent the sequencer to FAIL.

## Cause

The lock detector and the sequencer acted on a single synchronised sample of the comparator outputs. A cell resting near its threshold can toggle its comparator for one sample, and at ff the settled code can sit near cell 5.

## Fix

Each of the four array events (a[3] = 0 and a[30] = 1 in LOCKED, a[1] = 0 and a[32] = 1 in ACQUIRE) passes through a filter that asserts only on the fourth synchronised sample in a row. Lock now clears 6 reference cycles after a[3] falls (two synchroniser stages, four samples), against 3 before.

## Runs

`python3 benches/logic.py`: `array_glitch_locked` (one- and three-cycle pulses of a[3] and a[30] in LOCKED) and `acquire_glitch` (one-cycle a[1] and a[32] and a three-cycle a[1] in ACQUIRE) failed before the fix and passed after it. `array_held_locked` and `acquire_array_held` (four-cycle pulses) drop lock and fail calibration 6 cycles after the pulse starts. A copy with a two-sample filter failed both glitch cases, and one with an eight-sample filter failed both held cases and `array_used_up`.

## Not covered

A comparator that toggles on and off for many cycles near a[3] without four low samples in a row is never an event; the array is then one cell from the end.
