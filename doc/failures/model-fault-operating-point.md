# Planted bleed fault stopped the model bench at the fast corner

## What was seen

In the CI check of commit 9d152dc, signoff's fault run with `tests/faults/bleed_wrong_rail.patch` gave 17 and 16 mid-swing clamps at tt_0v70_25c and ss_0v665_125c, but the model bench exited with an error at ff_0v735_m40c. The operating point of the pulse-width deck (PFD, cp1, cp2, one cell and the bias) failed through gmin and source stepping, with "trouble with node xbias.b", so `clean_handover` had no value there and the fault did not count as caught.

## Cause

The patch crosses the bleed switches onto each other's current sources, which ties the two bleed mirrors together through the cell. At -40 C the nodes between the long off devices carry only leakage, and the solver found no operating point. The clean cell solved at every corner.

## Fix

The pulse-width deck shunts every node to ground by 1 TOhm (`rshunt=1e12`). That is about 0.7 pA at the supply, against the 8 nA bleed and microamps in the pumps. The patched deck then solved at ff_0v735_m40c.

## Runs

The failing deck of the CI check, run again outside signoff with the sign-off's ngspice settings, failed without the shunt and solved with it. `python3 benches/model.py --corner ff_0v735_m40c` was then run on a clean copy and on a patched copy.

## Not covered

The other model decks have no shunt, since they solved with the patch at every corner in the CI check.
