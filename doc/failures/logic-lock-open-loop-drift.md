# Lock held with the loop open and the reference drifting (R4-1)

## What was seen

With the logic locked at typical in the logic bench's loop plant, both pumps were killed (the ring held its frequency) and the reference period was moved to 4012, 3988 or 4048 ps. Lock stayed set for the whole 1024-cycle limit of the new cases, with `lost` clear.

## Cause

The running difference between the div_clk and ref_clk counts only granted lock. After lock, only two missed windows, a thermometer end or the watchdog cleared it. A ring 0.3 % off counts 64.2 in a 64-cycle window, so every window passes, and with the pumps dead the array never moves.

## Fix

The lock detector keeps following the running difference after lock, and a move of 2 or more is a loss event. The difference restarts from the sample that grants lock. A run that began during pull-in can carry an offset of one, and jitter of the fb edge around the sampling edge (spread, for example) would then read as a move of 2 in steady lock.

## Runs

`python3 benches/logic.py` with the new cases on the unrepaired logic: `failures = 7`, among them `dead_pumps_reference_slow`, `dead_pumps_reference_fast` and `dead_pumps_reference_far` ("lock held for 1024 cycles"). After the fix, lock cleared 672, 340 and 172 cycles after the pumps died (4012, 3988 and 4048 ps), stayed clear for 2048 cycles, and the bench gave `failures = 0`.

## Not covered

Two cycle slips are needed in the worst case, so the detection time is about 2 T / (drift) and passes 1024 cycles for a drift below about 0.2 %. The restart of the difference at lock is not exercised by any case (the bench also passes without it); it rests on the sampling argument above.
