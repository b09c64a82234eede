# Loop bench chain too long for the CI limit

## What was seen

With the en-low pass in place, one loop bench at tt_0v70_25c ran its parts in series: the ring fit (about 11 minutes of wall time on two workers), the settling run (57 CPU minutes) and the transistor run (about 13 CPU minutes for the en-low pass and 36 or more for the ten cycles). `signoff run` starts the loop benches after the ring, pump and divider runs, because it schedules runs in the order of the rows, and in a CI check the third loop bench started 28 minutes in. That chain would have ended the CI check after about 125 minutes, past its 120-minute limit.

## Cause

The transistor run waited for the settling run only to take its final storage and prop voltages and its lock offset. Both runs start from the same fitted ring, and the settling run ends where the fitted ring reads 4.0 GHz. The wait therefore bought nothing that the en-low pass does not check.

## Fix

The transistor run now starts from the storage voltages that put the fitted ring at 4.0 GHz, with prop at VDD/2, and runs beside the settling run on a second worker. It places the reference from the en-low pass of its own deck, which also times the reference path with a probe pulse. The lead is thus set at the PFD input without the lock offset of the settling run. Both decks also use the KLU solver.

## Runs

The start time of 28 minutes comes from a CI check. The wall time of each loop bench and of the whole CI check of this landing is given in the "CPU time" section of the sdpll document.

## Not covered

The settling run itself is still about 57 CPU minutes at typical, and it remains the critical path of CI. A 200 ps maximum step in the settling run, which the kit notes report as 12 % faster, was not tried here.
