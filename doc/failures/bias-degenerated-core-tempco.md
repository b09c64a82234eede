# The degenerated copies uncovered the core's temperature drift

## What was seen

In the first cut of the degenerated bias (core at 20 uA, Nref1 as six units of one fin, Rref 16 kOhm), the rail current at tt, band 11 and a rail held at 0.40 V fell from 3.675 mA at -40 C to 3.454 mA at 125 C, 6 % against the 1.5 % that the plan allows.

## Cause

a fell from 0.320 V to 0.300 V over the range, so the core's own current fell with it. The earlier single-device mirrors had drifted the other way and had hidden part of it, and equal degeneration on both sides of every copy removes that.

## Fix

Nref1 moved to four units of one fin with Rref at 18 kOhm, so it runs near 5 uA a fin and a sits at 0.35 V. The rail current then reads 3.581, 3.593 and 3.583 mA at -40, 25 and 125 C at tt (0.3 %), 4.051, 4.051 and 4.021 mA at ff (0.7 %), and 3.226, 3.263 and 3.377 mA at ss (4.7 %, rising when hot, where the ring itself slows). The higher a also cuts the effect of an offset on Nref1 to 3.4 % a unit.

## Runs

Scratch operating points of the bias with the rail held at 0.40 V, band 11, at -40, 25 and 125 C for each process corner's models and supply.

## Not covered

The slow models' rise with temperature was kept, since it offsets part of the ring's slowing when hot. It was not tuned.
