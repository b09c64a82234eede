# cp1 operating point fails at ff with idle trim legs

## What was seen

The first cp1 placed each trim switch between vdd and its mirror leg. At ff_0v735_m40c the operating point of the cp1 DC check failed for every trim code with a leg turned off, and ngspice reported NaN on every node.

## Cause

At -40 C an idle leg node sat between an off switch and the leg device, where almost no conductance held it.

## Fix

The switches were moved below the legs, between each leg drain and vbn. An idle leg node now rests at vdd through the mirror device of its leg.

## Runs

The failure and the fix were both shown by the cp1 DC check. After the change it converges at tt_0v70_25c and ss_0v665_125c with no gmin or source stepping, and at ff_0v735_m40c at all points but one. The note does not record the command of the check.

## Not covered

At ff_0v735_m40c the point at trim 8 with up asserted at prop = VDD/2 still fails.

A transient deck that holds pfd and cp1 also fails its initial operating point at ff_0v735_m40c, because the stack nodes of the PFD float while it is held in reset. That deck converges with `.option rshunt=1e9`, which was used for the ff runs of the PFD check and of the cp1 sign deck.
