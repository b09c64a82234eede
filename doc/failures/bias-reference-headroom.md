# Bias reference core left in triode

## What was seen

The first constant-gm core used lvt devices with l = 100 nm. Its reference current moved by ±7.5 % as the supply went from 0.665 to 0.735 V.

## Cause

The stack of the PMOS diode (0.43 V) and the NMOS gate left the eight-times device Nref2 with 0.11 V across it. Nref2 therefore ran in triode, and its current followed the supply.

## Fix

The core was rebuilt from slvt devices at about 1.25 uA a fin with l = 80 nm. Nref2 now has about 0.35 V across it.

## Runs

The failure and the fix were both shown by an operating-point sweep of the bias alone at tt and 25 C. After the fix the same sweep gives -2.4 % at 0.665 V and +2.2 % at 0.735 V. The note does not record the command of the sweep.

## Not covered

The note does not record the sweep at other corners or temperatures.
