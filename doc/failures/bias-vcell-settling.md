# vcell taken from the reference core settled slowly

## What was seen

To drop one mirror stage from the supply path, the ring branches were biased directly from the PMOS diode of the reference core (10 uA). The ring frequency then settled with a time constant of about 4 ns after power-up and after each supply step. The measured supply drift doubled to 200 MHz because nothing had settled.

## Cause

The gate capacitance of about 5000 fins of sources sat on a node driven by only 10 uA.

## Fix

The change was withdrawn. vcell again comes from a separate 20 uA diode, fed by an NMOS mirror of the core current.

## Runs

The slow settling was seen at tt with the ring at band 4 and code 20, with supply steps of 35 mV. The note does not record the command, or a run made after the change was withdrawn.

## Not covered

The note does not record the settling at other corners or temperatures.
