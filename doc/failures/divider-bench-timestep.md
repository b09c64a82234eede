# Divider bench stopped on a timestep too small

## What was seen

The first tt_0v70_25c divider run at a 5 ps maximum step stopped at 0.16 ns with a timestep too small. Later, at ff_0v735_m40c with a 9 GHz input and the same 5 ps step, the run of the fixed sequence stopped at 39.3 ns. ngspice named the node between the two input inverters.

With the run latch and preset in divext, the 4 GHz run of the fixed sequence at ff_0v735_m40c stopped again with a timestep too small at 5 ps. tt_0v70_25c and ss_0v665_125c ran through at 5 ps. At tt_0v70_25c a 93 ns part of the sequence stopped at 6.1 ns with an 8 ps step and at 0.34 ns with 10 ps.

## Cause

In the first run the stack nodes inside div23 and divext had no wire load. The later stalls are Newton stalls in the transistor models. Their failure time moved with every change of tolerance or integration method, and some settings stopped the run within 2 ns. The default chgtol lies far above the charge on these nodes, so the step is never limited by truncation error (see the note "PFD time-step failures after reset events").

## Fix

Every net now carries its 0.15 fF wire load. The bench sets the maximum step to a fiftieth of the input period, which is 2.2 ps at 9 GHz. A run that still stops this way is repeated once at twice the step count, and the bench logs the rerun. At ff_0v735_m40c the 4 GHz runs kept stalling at 5 ps once the sequence was split into parts run side by side (at 15.4, 91.9 and 101.1 ns of three parts), so at that corner they now start at 2.5 ps instead of losing the part before the stall.

With `.option chgtol=1e-18` a 10 ps run went through, but the truncation control then took 58722 steps where the default options at 5 ps took 23206 (363 s against 131 s of CPU), so the bench keeps the default options.

## Runs

The tt_0v70_25c run went through once every net carried its wire load. With the new step, the 9 GHz fixed sequence at ff_0v735_m40c ran to the end with no miscounted period. The runs with the new divext are `python3 benches/divider.py --corner CORNER` at each corner.

## Not covered

The cause of the stalls was not isolated beyond a Newton stall in the transistor models.
