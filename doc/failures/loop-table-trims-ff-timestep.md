# Settling run at the table's trims stopped at the fast corner

## What was seen

`python3 benches/loop.py --corner ff_0v735_m40c --table-trims` runs the loop with both pumps at the trim table's codes for band 1, (1, 0). Its settling run stopped at 10.13 ns with "Timestep too small ... trouble with node trim1_1", at a 40 ps maximum step. The transistor run of the same bench, with the same codes, ran to its end. The run was made outside signoff at commit 5b355ed; its log is in `doc/records/loop-table-trims-ff_0v735_m40c.txt`. At the nominal codes (4, 14) the same deck runs in every CI check.

## Cause

Not found. trim1_1 is a static trim line, driven from a source through 1 kOhm, that holds one of cp1's trim switches off. Code 1 turns on only the 3/16 leg, so cp1's reference diode carries 7/16 of its nominal current. The stop is at about the time the PFD is released, so the cause may be the first large pump pulse with the weak proportional pump. This has not been checked.

## Fix

None yet. CI runs the loop at the nominal codes, as the loop acquires. The table's codes at the fast corner stay unmeasured on transistors, and the pending row `loop-at-table-trims` says so.

## Not covered

The run was not repeated at a smaller step or with Gear integration.
