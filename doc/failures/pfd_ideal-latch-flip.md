# Behavioural PFD latch flipped on a retried step

## What was seen

The first behavioural loop deck lost lock a few cycles after the start when it was run with a 50 ps maximum time step and `trtol=1` instead of a 5 ps maximum step. The fb flip-flop raised dn on a falling fb edge and held it for a whole reference period, and the array was pumped down by two cells.

## Cause

Two causes were found. The master and slave latches both switched at VDD/2, and on the slow fb edge (about 10 ps) the master could open while the slave was still open.

The more serious cause is that each latch was a 2 ps RC node driven by a tanh of its own state. With a trap step longer than about twice that time constant, the holding latch has a second solution at a level above VDD/2. When ngspice rejected a step that had crossed an fb edge, Newton started the retry from the rejected state and settled on that wrong solution.

## Fix

The master now opens below VDD/4 and the slave switches at VDD/2, so they are never open together. Every latch time constant is 20 ps and the maximum step is 30 ps, which leaves no second solution. The pumps take their current from the up and dn levels rather than from a threshold, which keeps the charge of each pulse exact with coarse steps.

## Runs

With `trtol=1`, a 20-cycle run at a 30 ps maximum step matched a 2 ps run within 0.25 ps over the first eight reference edges and within 0.1 ps in mean offset. The full run (`benches/loop_behavioural.py --corner tt_0v70_25c`) then locked. The note does not record the corner of the failing run or of the 20-cycle comparison.

## Not covered

The note does not record the full behavioural run at other corners.
