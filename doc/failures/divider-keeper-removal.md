# Divider without keepers stalled at the fast corner

## What was seen

The six keeper devices of each div23 cell (24 of the 180 divider devices) were removed to cut the CPU time of the divider bench. The hold itself did not need them, but at ff_0v735_m40c the start-up run and every segment stopped with a timestep too small at the 5 ps step. The start-up run stopped at 2.10 ns, with trouble on clkb between the two input inverters. The bench reran each at 2.5 ps, which doubles the CPU time at that corner.

## Cause

The stall looks like the one in the note "Divider bench stopped on a timestep too small", which moves with any change to the netlist.

## Fix

The keepers are kept in div23.

## Runs

In the ss_0v665_125c schematic run of the fixed sequence without keepers, all 66 periods counted right. The stopped fourth cell held qb within 0.02 V and mb within 0.06 V of their rails over its longest stop of 21.7 ns. That stop is about three times the longest one that the MASH gives between frac 0.92 and 1 (two cycles of 14 or 15).

The tt_0v70_25c bench run without keepers counted all 126 periods right in 9.9 CPU minutes, against 9.3 minutes for the same run with keepers. The saving was lost in the spread between runs on a shared machine.

At ff_0v735_m40c with the keepers in place, the same start-up run and the fixed sequence ran through at 5 ps with no miscounted period in 4.3 CPU minutes.

The note does not record the command of these runs.

## Not covered

The cause of the stall without keepers was not isolated further.
