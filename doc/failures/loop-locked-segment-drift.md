# Locked spur segment drifts through zero offset

## What was seen

The first run of the locked segment at tt_0v70_25c started at the settling run's final offset and did not hold it. The fb-to-ref offset at the eight reference edges of the segment was 8.5, 6.3, 4.1, 2.1, 0.2, -1.5, -3.1, -4.7 and -6.0 ps, a drift of -14.6 ps. The printed `ref_spur_dbc` was -81.9 dBc, against -64.3 dBc for the settling run and -49.0 dBc for the lead segment.

## Cause

The transistor ring runs faster than the fitted ring at the same storage voltages, as R4-11 states. The en-low pass of the segment ended with fb periods of 3.9983 and 3.9989 ns, still rising. The proportional kick follows the offset, so its sign turns near the fourth period. The edge-time fit then averages a reference tone that changes sign within its window. Fitted over two periods at a time, the same edges read -62.7, -67.9, -65.4 and -61.0 dBc. The cosine term went from +55 fs to -71 fs, and over all eight periods it is -6 fs. The locked figure is therefore optimistic, and the lead segment's figure is pessimistic.

## Fix

None in this change. The bench prints `locked_offset_start_ps`, `locked_offset_end_ps` and `locked_offset_drift_ps` beside the spur and does not gate on them. The repair is that of R4-11: correct the active cell's b by the period error of the en-low pass, and accept the segment only if its offset moves less than 5 ps.

## Runs

`python3 benches/loop.py --corner tt_0v70_25c`, outside signoff. The record is in `doc/records/loop-locked-segment-tt_0v70_25c.txt`. The two-period fits were made afterwards from the segment's saved waveform with `measure.edge_spur`.

## Not covered

The slow and fast corners were not run, and R4-11 expects a larger drift at the slow corner. Whether the spur of a segment that holds its offset lies nearer the settling run's -64 dBc has not been shown.
