# Pump bench time-step failures

## What was seen

With the trapezoidal method and a maximum step of 10 to 100 ps, the pump bench stopped with "timestep too small, trouble with node ref" at a PFD edge in about one run in three, with and without threshold offsets. A maximum step of 1 ps passed but cost about 4 s for each reference cycle.

## Cause

The note does not record the cause, other than that the PFD alone showed the same failure.

## Fix

The bench now uses Gear integration with chgtol=1e-16, abstol=1e-10 and reltol=2e-3 at a 500 ps maximum step.

## Runs

The new settings were checked against a 1 ps trapezoidal run of the same deck at tt_0v70_25c and 25 C with seed 1. The change of b per cycle agreed within 0.04 mV, which is below 1 ps of static offset. The note does not record the corner or the command of the failing runs.

## Not covered

The note does not record a check of the Gear settings at other corners or seeds.
