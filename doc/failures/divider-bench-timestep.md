# Divider bench stopped on a timestep too small

## What was seen

The first tt_0v70_25c divider run at a 5 ps maximum step stopped at 0.16 ns with a timestep too small. Later, at ff_0v735_m40c with a 9 GHz input and the same 5 ps step, the run of the fixed sequence stopped at 39.3 ns. ngspice named the node between the two input inverters.

## Cause

In the first run the stack nodes inside div23 and divext had no wire load. The later stall is a Newton stall in the transistor models. Its failure time moved with every change of tolerance or integration method, and some settings stopped the run within 2 ns.

## Fix

Every net now carries its 0.15 fF wire load. The bench sets the maximum step to a fiftieth of the input period, which is 2.2 ps at 9 GHz. A run that still stops this way is repeated once at twice the step count, and the bench logs the rerun.

## Runs

The tt_0v70_25c run went through once every net carried its wire load. With the new step, the 9 GHz fixed sequence at ff_0v735_m40c ran to the end with no miscounted period. The note does not record the command of these runs.

## Not covered

The cause of the later stall was not isolated beyond a Newton stall in the transistor models.
