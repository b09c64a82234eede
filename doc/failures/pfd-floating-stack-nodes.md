# PFD stack nodes floating in reset

## What was seen

At -40 C the operating point of a deck holding pfd, cp1 and cp2 failed at tt_0v70_25c and ff_0v735_m40c ("DC solution failed") with no shunt option.

## Cause

While en is low the PFD is held in reset, and several stack nodes then sat between two off devices:

- yu_b and yd_b (ref or fb low, xu or xd cleared)
- xu_a and xd_a (ref or fb high, precharge closed)
- and_b (up and dn low)
- en_b (en low)

At -40 C the leakage that defines them is too small for Newton to converge.

## Fix

A global `.option rshunt=1e9` hid the fault, but it adds about 0.35 nA to every node, which is of the order of the storage cell leakage budget. Instead, each of these nodes now has a minimum-size device that ties it to a rail in reset. xu_a and xd_a are pulled to vdd by a PMOS on rst_b, and_b by a PMOS on dni, and en_b by a PMOS on en. yu_b and yd_b are lifted by an NMOS follower from vdd on rst. The PFD grew from 44 to 50 transistors.

A PMOS on xu was tried first for yu_b and is not used. It pinned yu_b at vdd under an on Nnr2, and the transient then stopped with "timestep too small, trouble with node ref" at -40 C.

## Runs

The deck used for the fix holds pfd, cp1 and cp2, with three PFDs at 100 ps lead, 100 ps lag and zero offset, trap, a 2 ps maximum step and no rshunt. After the change it passed its operating point and transient at tt_0v70_25c at -40 C and 25 C. At ff_0v735_m40c and -40 C the operating point passed, but the transient stopped with a time-step failure on the lag case when cp1 was present. The original PFD with rshunt fails the same deck in the same way, and the deck without cp1 passes, so that failure is not caused by the PFD.

The pump bench at ff_0v735_m40c and -40 C now passes its operating point. The note does not record the command of these runs.

## Not covered

The note does not record the cause of the time-step failure on the lag case at ff_0v735_m40c, beyond showing that the PFD does not cause it.

The nominal transient of the pump bench at ff_0v735_m40c and -40 C still stops at 16.64 ns with "trouble with node ref", and this failure is still open. Changing the maximum step (100 ps to 500 ps), the tolerances, itl4 or gmin did not move the failure, while a 2 ps maximum step passed at 78 s of CPU for one run.
