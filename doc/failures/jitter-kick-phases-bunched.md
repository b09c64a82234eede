# Charge kicks bunched at four phases of the ring's cycle

## What was seen

The first kick transient at tt_0v70_25c placed its 120 kicks at golden-ratio fractions of their three-cycle slots, all of one sign. The measured phases of the stage kicks, taken after each node's own rising edge, fell in four clusters near 0.05, 0.3, 0.55 and 0.8 of the cycle, and the rail's kicks near 0.13, 0.38, 0.62 and 0.88, so the stage sensitivity had gaps of a fifth of a cycle across its steepest parts.

## Cause

The stage nodes' sensitivity has a large mean (Gamma_dc near 0.34) and the rail's is all mean, so kicks of one sign walked the ring's phase by about 6.7 ps in every round of six kicks. Added to the scheduled step of 6 x 0.618 cycles, that made the kicks' phases advance by almost exactly a quarter cycle a round.

## Fix

Each node's kicks alternate in sign (`jitter.kick_schedule`), so the walk stays within one kick's shift and the phases follow the golden-ratio sequence. The sensitivity per charge keeps the sign of each kick.

## Runs

`jitter.sensitivity` at tt_0v70_25c outside signoff: after the fix, the pooled stage samples cover the cycle with no gap wider than about 0.03, and every node's profile gave h rms 4.02e12 and dc 2.40e12 rad/C (before, 4.01e12 and 2.60e12 from the bunched samples). `tests/test_jitter.py` holds the alternation and the spread of the rail's phases.

## Not covered

Alternating signs cancel the walk only on average; a node with a large mean sensitivity and a large charge can still drift by one kick's shift between two of its kicks.
