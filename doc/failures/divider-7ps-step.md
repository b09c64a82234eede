# Divider bench stopped on a 7 ps maximum step

A 7 ps maximum step was tried in place of 5 ps at 4 GHz to cut the CPU time of the divider bench. In the tt_0v70_25c schematic runs, both the start-up run and the fixed sequence stopped with a timestep too small, first with the keepers still in div23 and again after they were removed. The bench then reran each at 3.5 ps, which costs more than the 5 ps run it was meant to replace. The rerun wrote over the first log, so the time of the stall was not kept. The cause is taken to be the same Newton stall in the transistor models as in the note on the divider bench timestep.

The bench keeps 5 ps at 4 GHz. At ss_0v665_125c the start-up run went through at 7 ps, and the fixed sequence was stopped before its end because the step had already failed at tt_0v70_25c. No 7 ps run was made at ff_0v735_m40c.
