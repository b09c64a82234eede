# Divider without keepers stalled at the fast corner

The six keeper devices of each div23 cell (24 of the 180 divider devices) were removed to cut the CPU time of the divider bench. The hold itself did not need them. In the ss_0v665_125c schematic run of the fixed sequence without keepers, all 66 periods counted right, and the stopped fourth cell held qb within 0.02 V and mb within 0.06 V of their rails over its longest stop of 21.7 ns. That stop is about three times the longest one that the MASH gives between frac 0.92 and 1 (two cycles of 14 or 15). The tt_0v70_25c bench run without keepers counted all 126 periods right in 9.9 CPU minutes, against 9.3 minutes for the same run with keepers, so the saving was lost in the spread between runs on a shared machine.

At ff_0v735_m40c, however, the start-up run and every segment stopped with a timestep too small at the 5 ps step (the start-up run at 2.10 ns, with trouble on clkb between the two input inverters), and the bench reran each at 2.5 ps. This doubles the CPU time at that corner. With the keepers in place, the same start-up run and the fixed sequence ran through at 5 ps with no miscounted period in 4.3 CPU minutes. The stall looks like the one in the note on the divider bench timestep, which moves with any change to the netlist, and its cause was not isolated further.

The keepers are kept in div23.
