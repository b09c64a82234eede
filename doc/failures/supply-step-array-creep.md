# Supply step run ended before the array came to rest

## What was seen

The model bench's supply-step runs first stopped 4 us after the ring's offset reached its settled drift. At tt_0v70_25c, from the lower worst settled code (7.46) through the +35 mV step, that run ended at code 2.98, 0.12 cells above the code at which a[3] falls (2.87). The same run over the whole measured bias response (400 us, 101050 reference cycles) ended at code 2.95, 0.08 cells above it, and its code was still falling by about 0.002 cells in 16 us.

## Cause

After the step the array hands the ring's frequency over to cell 3 and rests it near the on end of its branch travel, where the branch share changes little with b, so Kb is a small fraction of its mean there. Cell 3's b then sits below the threshold, where its bleed pulls it toward ground, and the loop holds it with a fb-to-ref offset of about -32 ps against +32 ps before the step. The array then creeps toward its rest for tens of microseconds after the offset has stopped moving, and a fixed hold cannot tell how far it still has to go.

## Fix

The run goes on in chunks of 1000 reference cycles after its hold until the code moves by less than 0.002 cells in one chunk. A run whose array still moves at 50000 cycles (200 us, against about 29000 at ss) counts as an event, because a bench that stopped there would leave the planted bleed fault's model run without figures: with `tests/faults/bleed_wrong_rail.patch` applied to the cell fit at tt, one of the four runs never came to rest, and the runs counted 21 events. At tt the run from code 7.46 through +35 mV then took 25721 cycles and ended at code 2.95, 0.083 cells above a[3] against 0.082 over the whole response, with the same events (none) and the same peak offset (486.2 ps).

## Runs

`sdpll.supply.run_steps` at tt_0v70_25c on the model fit and the transistor drifts and responses of one model bench run (commit 6f22955's circuits), once with the straight-line continuation of the slow part after 10 us and once over the whole response. `python3 benches/model.py --corner tt_0v70_25c --whole-response` runs the second form in the bench.

## Not covered

The creep was compared at tt only. The criterion stops a run whose code still moves by up to 0.002 cells a chunk, so a rest within about 0.01 cells of a[3] or a[30] can still read as room.
