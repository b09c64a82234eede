# Pump bench stopped on a 6 ps bracket that read as wider

## What was seen

The pump bench at ss_0v665_125c stopped with "seed 3: no cycle within 6 ps of the zero of above" after the trims were widened (cp2 at code 14 in place of code 8, the same nominal current). Its log shows the seed adding the cycle at +19.92 ps six times over.

## Cause

The cell above its threshold had a charging cycle at +13.92 ps and a discharging one at +19.92 ps. A bracket wider than the fine span of 6 ps is not bisected: the bench heads for its far end instead. In binary, 19.92 - 13.92 is 6.000000000000002, so the bracket read as wider than 6 ps, and the far end was the cycle already run. The same offset was added again until the seed ran out of steps.

## Fix

`zero_estimate` in `benches/pump.py` rounds the bracket's width to 1e-6 ps before it compares it with the fine span. Offsets are kept to 0.01 ps, so the rounding changes no real width. `tests/test_pump_measure.py` holds the 13.92 to 19.92 ps bracket, which must now be bisected at 16.92 ps.

## Runs

The failure was seen in `python3 benches/pump.py --corner ss_0v665_125c` (schematic, outside signoff, commit a3716e9 before the fix). The same command with the fix gave spe_ps 24.47 and spe_nominal_ps 16.73 in 57 CPU seconds.

## Not covered

The comparison of a bracket with BISECT_PS is not rounded; a bracket of exactly 1.5 ps is bisected either way.
