# Edge noise kicks on the reference path not small at the fast corner

## What was seen

With the rebuilt bias, `python3 benches/model.py --corner ff_0v735_m40c --workers 1` stopped in the edge-noise estimate, after the block fits, the cold start, the model's figures and the supply steps had run. The kick run of refbuf, the PFD and both pumps read half the charge on xpfd.latch_ref_b at 19.4 ps as moving up by 0.430 of the whole kick's shift (-240.3 fs), against 0.5 within the bench's tolerance of 0.05. On the same path the empty kicks moved up by up to 49.3 fs and the quiet edges scattered by 7.59 fs, against 12.7 fs and 0.74 fs on the feedback path, whose half kick read 0.496. The bench printed no figures at that corner.

## Cause

Not traced. The reference path's own scatter is ten times the feedback path's, so the step control of that deck at -40 C, rather than the kick's size, may set the reading. The pumps' references now come from the filtered line mf.

## Fix

The same stop came back with the bias rebuilt from unit instances (0.589 of the whole, quiet edges scattering by 12.55 fs). The pulse deck, which the edge-noise kicks and the pulse fits share, now holds only the bias's core and pump references (the bias without its rail feeders, as in the settling deck), since the rail is held there and the band sources, replicas and amplifiers feed nothing that the deck measures. With 180 fewer devices the reference path read 0.496 and the feedback path 0.492, the quiet edges scattered by 0.57 fs, and the run took 70 s of CPU. The linearity gate stays as it is.

The first CI check with that deck (commit bc3dec2) still stopped at ff, at 0.418, where the same deck outside signoff read 0.496. The two kick decks differed only in the fb kicks' times, by 0.1 fs, through the probe run's lag, and moving that lag by 1e-16 s outside signoff read 0.547. The reading on latch_ref_b at 10 aC sat inside the deck's own numerical noise. Its kick is now 20 aC (a step of about 20 mV), and the check read 0.501 with the lag as found and moved by plus and minus 1e-16 s (0.515 and 0.487 at 30 aC). The reference path's estimate moved from 106 to 112 fs.

## Runs

`python3 benches/model.py --corner ff_0v735_m40c --workers 1`, with the circuits of commit 6f22955 (the bias rebuilt in commit 129e39a). `python3 benches/edge_noise.py --corner ff_0v735_m40c` with the unit-instance bias, before and after the pulse deck's change.

## Not covered

The edge-noise deck was not rerun alone, with a smaller step or with other kick charges, and tt and ss passed the same gate in the same bench.
