# Divider bench stopped on a timestep too small

The first tt_0v70_25c divider run at a 5 ps maximum step stopped at 0.16 ns with a timestep too small. The stack nodes inside div23 and divext had no wire load, and once every net carried its 0.15 fF the run went through.

Later, at ff_0v735_m40c with a 9 GHz input and the same 5 ps step, the run of the fixed sequence stopped at 39.3 ns. ngspice named the node between the two input inverters. The failure time moved with every change of tolerance or integration method, and some settings stopped the run within 2 ns, so the cause was not isolated beyond a Newton stall in the transistor models.

The bench now sets the maximum step to a fiftieth of the input period, which is 2.2 ps at 9 GHz, and the 9 GHz fixed sequence at ff_0v735_m40c then ran to the end with no miscounted period. A run that still stops this way is repeated once at twice the step count, and the bench logs the rerun.
