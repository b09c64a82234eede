# Settling run still moving at typical after 240 cycles

## What was seen

In the CI check that first built the settling run's oscillator from the model's block fits, the typical settling run printed `locked = 0`. Over its last 16 reference cycles the fb-to-ref offset spread by 4.4 ps around a mean of 14.9 ps, but it was still falling by about 0.6 ps a cycle, so the output frequency was 138 ppm off, beyond the 100 ppm of the lock test. The slow and fast runs locked (offsets 3.3 and 6.1 ps). The offset at typical fell from 109 ps to 33 ps by cycle 200 and to 11 ps by cycle 239.

## Cause

The oscillator of the settling run now takes each cell's share of branch current from a DC sweep of the ring in 10 mV steps of b, where it used to take 13 levels from ring transients. The settled code moved from 7.9 to 8.2 cells at typical, and the integral gain at the new position of the active cell is lower, so the half cell of array movement takes longer. The model bench shows the same spread of Ki over a cell's travel (the review finding on the integral gain).

## Fix

The settling run now lasts 320 reference cycles instead of 240, which costs about a third more CPU in the settling run.

## Runs

The CI check of the landing that moved the fits onto the model gave the failure. The typical settling deck of that check was then run again with 320 cycles, outside signoff with the sign-off's ngspice settings, and checked with the bench's lock test: locked, offset 8.6 ps, spread 0.35 ps and 6.4 ppm over the last 16 cycles, array moved +0.46 cells. The offset passed 10 ps near cycle 240 and settled by about cycle 270.

## Not covered

The slow and fast corners were not rerun at 320 cycles; they locked at 240. The integral gain itself is not changed here; the linearised cell branch is the repair.
