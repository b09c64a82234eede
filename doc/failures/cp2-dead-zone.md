# cp2 net-pulse dead zone

## What was seen

The first cp2 formed the net pulses with a rvt NAND and NOR driven straight from the PFD outputs. No net pulse reached the cells for offsets up to about 25 ps in either direction, and the static phase error was about 30 ps before mismatch.

## Cause

The PFD outputs rise in about 25 ps. A window of 10 to 20 ps between up and dn therefore only brought upc to about 0.2 V on its 11 fF line.

## Fix

The logic now sharpens up and dnb with small slvt inverters, forms the pulses in a slvt NOR and NAND with wide series pairs, and drives each line through a tapered pair of inverters. Up and dnb are used because they leave the PFD together. This removed a 3 ps skew that upb had added to the up side.

## Runs

The failure and the fix were both shown by the pump bench at tt_0v70_25c and 25 C (schematic transient, nominal devices). After the change that bench gives static offsets of +8.5 ps and -14.5 ps, of which about 2 ps is the asymmetry of the PFD itself. The note does not record the command of the bench.

## Not covered

The note does not record the offsets with mismatch or at other corners.
