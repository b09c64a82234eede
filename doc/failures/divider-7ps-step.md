# Divider bench stopped on a 7 ps maximum step

## What was seen

A 7 ps maximum step was tried in place of 5 ps at 4 GHz to cut the CPU time of the divider bench. Both the start-up run and the fixed sequence stopped with a timestep too small, first with the keepers still in div23 and again after they were removed. The bench then reran each at 3.5 ps, which costs more than the 5 ps run it was meant to replace.

## Cause

The cause is taken to be the same Newton stall in the transistor models as in the note "Divider bench stopped on a timestep too small".

## Fix

The bench keeps 5 ps at 4 GHz.

## Runs

The stalls came from the tt_0v70_25c schematic runs of the divider bench at 7 ps. At ss_0v665_125c the start-up run went through at 7 ps. The note does not record the command of these runs.

## Not covered

The rerun wrote over the first log, so the time of the stall was not kept. The fixed sequence at ss_0v665_125c was stopped before its end because the step had already failed at tt_0v70_25c, and no 7 ps run was made at ff_0v735_m40c.
