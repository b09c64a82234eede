# Pump bench CPU time

## What was seen

At tt_0v70_25c and 25 C the pump bench took 180 s of CPU for the nominal and 30 seeds, against 120 s for each corner and temperature.

## Cause

Each seed ran four reference cycles, a held up pulse and a held down pulse (about 1400 time points), and each rising clock edge costs about 150 points at chgtol=1e-18.

## Fix

The held pulses are replaced by the operating point deck of each seed. This deck holds two more copies of each cell with the up or down switch on, and reads the current from the source that holds b. The up-to-down ratios agree with the held-pulse slopes (1.171 and 0.946 against 1.171 and 0.944 for seed 1 at tt_0v70_25c and 25 C). Each seed then runs one cycle for each cell at the nominal static offset, as described in the note "Pump bench static offset from a wide bracket". A seed whose zero lies far from its cycle runs further cycles, and its CPU time grows.

## Runs

| corner | temperature | seeds run | cpu_s | spe_ps | spe_nominal_ps | drift_mv_per_us |
|---|---|---|---|---|---|---|
| tt_0v70_25c | 25 C | 2 | 27.1 | 12.97 | 12.04 | 40.2 |
| tt_0v70_25c | -40 C | 6 | 46.0 | 11.54 | 10.90 | 42.1 |

A seed took 2.7 to 3.2 s of wall time on two cores, and 7.7 to 7.9 s when the dead zone had moved far enough to need four more cycles. The nominal run takes 17 to 21 s.

## Not covered

A full run of 30 seeds has not been made. From the times above it is expected near 110 s when no seed needs extra cycles and above 120 s when several do.
