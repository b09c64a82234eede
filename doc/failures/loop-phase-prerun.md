# Loop bench phase pre-run too short

## What was seen

The transistor run placed its reference edges from a pre-run of the ring, bias and divider alone, which found the phase of fb. In the CI check of the first landing the pre-run lasted 13 ns, and at typical and slow the last two fb periods still differed by more than 1 % (3.848 and 3.985 ns at typical, 3.774 and 3.944 ns at slow). The bench stopped, as it must, and printed no loop figures at those corners. At the fast corner it ran through and printed a divide count of 17, because it took the worst count of every reference period, including the one that holds the correction of the 100 ps lead.

## Cause

The bias and the ring start from a zero state (`uic`), and the ring needs about 12 ns to come within 0.1 MHz of its final frequency. The pre-run was also a different netlist from the transistor run (sources on b and prop, no PFD, pumps or array). Even a settled pre-run could not place the reference exactly on the fb edges of the transistor run.

## Fix

The pre-run is now the deck of the transistor run itself, with en held low and the reference pad at rest for 24 ns. The two runs are the same circuit from the same initial state until en rises. The fb edge that the reference leads is then an edge already seen in the pass, not an extrapolated one.

The bench leads the second-to-last fb edge of the pass by 100 ps and releases the PFD half a reference period earlier. It stops unless all of these hold:

- both fb periods around that edge lie within 10 ps of 4 ns
- the fb edges before en rose agree with the pass within 0.5 ps
- the measured lead is 100 ps within 20 ps

The divide count is taken between consecutive fb edges after the first fb period that follows the lead. The proportional sign compares that first period with the same period of the pass.

## Runs

The failure was seen in the CI check of the first landing. For the fix, an en-low pass of 40 ns at tt_0v70_25c, started from the start state of the settling run, gave fb periods of 3161.5, 3853.6, 3990.9, 4000.8, 4001.6, 4001.7 and 4001.8 ps. The edge near 15 ns is therefore within 0.2 ps of the final period. The pass cost 985 s of CPU at a 2 ps maximum step.

## Not covered

The pass length was chosen from the typical corner alone. The slow and fast corners are judged by the CI check, where the bench stops with the fb periods printed if either period misses its 10 ps window.
