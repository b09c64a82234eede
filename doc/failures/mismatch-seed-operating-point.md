# Three seeds found no operating point at the fast corner's band 0

## What was seen

In the ring bench's mismatch run at ff_0v735_m40c, seeds 5, 6 and 7 of the eight gave no operating point at band 0 with no cell on. Gmin stepping, source stepping and the transient operating point all failed, every node ended at NaN, and the log named "trouble with node xbias.b". The same seeds solved at band 15 with every cell on, and the other five seeds solved at band 0 (3.000 to 3.283 GHz).

## Cause

Not traced. The same seed's offsets on the bias alone, or on the ring alone, solved at band 0, so it is the two together. Band 0 at the fast cold corner has the lowest rail of any band end (about 0.31 V).

## Fix

None yet. The bench retries a failed seed once from the seed's own bias solved alone, as before, and an end at which any seed still fails prints no figure, so its row fails. The other end is now judged on its own, so `cover_high_mismatch` is still printed at ff.

Tried without success, all at ff band 0 on seeds 5, 6 and 7:
- a hint of every node of the whole nominal deck's operating point at the same band and code;
- a hint from the same deck with only the seed's bias offsets, which solved;
- the operating point with n1 held at 0 V, which also failed on seed 1.

## Runs

`python3 benches/ring.py --corner ff_0v735_m40c` at commit d252afe, and scratch runs of `seed_end` with the hints above.

## Not covered

Whether the deck has a solution at all for those seeds is not known. A DC sweep of the supply from a solved seed, or of the offsets from zero, is the next thing to try.
