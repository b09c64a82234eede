# Jitter cross-check noise envelope out of phase with the ring

## What was seen

The first short run of the cross-check (100 cycles, tt_0v70_25c, cyclostationary sizing at k = 1) found every rising edge of n1 in the noise run 0.024 cycles (6 ps) earlier than the envelope's grid, from the first measured edge on. At that offset the impulse sensitivity predicts 1.73 times the in-phase coefficient, so the prediction (3147 fs^2 a cycle) and the measurement (1705 fs^2) were both far from the in-phase figures.

## Cause

The envelope of each source is a function of time, (t - start) / period, with start and period taken from the floor run, the same deck with every source at zero. The sources drew samples from 0 s, so they ran through the ring's start, where the oscillation is small and a little charge moves its phase a long way. The noise run therefore reached the measured window with its own phase, not the floor run's.

The estimate itself is just as sensitive to this offset. Most of the white coefficient comes from the few percent of the cycle where a stage device turns off while the node it drives starts to move, so the coefficient rises by 25 % when the density's profile falls 0.01 cycles later in the ring's cycle than h, and drops by 19 % when it falls 0.01 cycles earlier.

## Fix

Every trrandom source now starts (its delay) 8 cycles before the first measured edge and gives zero before it. The noise and floor runs are then the same simulation up to that time. The bench measures the offset of every edge of the noise run from the envelope's grid and averages the predicted coefficient over those offsets. In the recorded run at tt_0v70_25c the offsets stayed between -0.0116 and -0.0004 cycles over 4000 cycles, about what the ring's own random walk gives (2.8 ps RMS after 4000 cycles), and the averaged prediction was 11.7 % above the in-phase one.

A delay on trrandom was first avoided for fear that the source would stop drawing after it. A 1.25 ps source delayed by 17 ns drew 81 fresh values in 100 ps in ngspice-45, so the delay is safe there.

## Runs

The short runs used drivers of `benches/jitter_crosscheck.py` with 100 noise cycles, 100 floor cycles and lags up to 20 (about 600 s of CPU each), and are not recorded. Their slopes (1705 and 1073 fs^2 a cycle) rest on too few cycles to judge the estimate. The recorded run of the fixed bench is `doc/records/jitter-crosscheck-tt_0v70_25c.txt`.

## Not covered

The random walk of the ring's own phase still moves it against the envelope over a long run. The bench reports the range of offsets and folds them into the prediction, but it does not follow the ring.
