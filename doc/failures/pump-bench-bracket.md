# Pump bench static offset from a wide bracket

## What was seen

The pump bench found the static offset of each seed by linear interpolation between two cycles at 6 ps either side of the nominal static offset. For seed 1 this gave +6.42 ps and -8.42 ps for the cells above and below their thresholds. A sweep of the same seed in 1 ps steps gives +9.19 ps and -11.79 ps.

## Cause

The change per cycle of a cell is flat across the dead zone (about -9 to +7 ps at tt_0v70_25c) and bends sharply at its edges. The inner point of each bracket lay inside the dead zone, and the straight line through the two points reached zero about 3 ps too close to the centre. The error made every seed look better than it is.

## Fix

Each seed now runs one cycle at the nominal static offset of each cell. The nominal sweep gives the shape of the curve, and its slope is scaled by the up or down current of the seed (from the operating point deck) to carry the measured point to zero. A cell whose zero lies more than 6 ps from its measured cycle gets a further cycle at the estimate.

## Runs

The failure and the fix were both shown in the schematic (transistor) run of the pump bench at tt_0v70_25c and 25 C, with seed 1 checked against the 1 ps sweep. With the fix, seed 1 gives +9.68 ps and -11.57 ps, which is within 0.5 ps of the sweep. The note does not record the command of these runs.

## Not covered

The note does not record a check against a 1 ps sweep for other seeds or corners.
