# Loop transistor run stopped on a time step

## What was seen

With a 4 ps maximum step and the default charge tolerance, the transistor run at tt_0v70_25c stopped at 51.0 ns with "Timestep too small" (trouble with node preset). This was after about eight reference cycles with the PFD released. The first landing had run the same deck at a 2 ps maximum step.

## Cause

This is the failure described in the note "PFD time-step failures after reset events". The transistor deck was the only transient deck of the loop bench without `chgtol=1e-18`. Local truncation error therefore did not control the step on femtofarad nodes, and the step grew through a switching edge until Newton failed. A 2 ps maximum step only hid the failure, as it did in 8 of the 9 reproduction cases of that note.

## Fix

The transistor deck sets `chgtol=1e-18`, like the settling deck. The step is then set by truncation error rather than by the maximum step. The run takes as many steps at 4 ps as it took at 2 ps without the option (508 against 500 accepted points a nanosecond at typical) and costs about the same CPU.

## Runs

| run | options | end | accepted points | CPU |
|---|---|---|---|---|
| en-low pass, 24 ns, tt_0v70_25c | 4 ps, default chgtol | ran through | 6020 | 386 s |
| transistor run, tt_0v70_25c | 4 ps, default chgtol | stopped at 51.0 ns | | |
| en-low pass, 24 ns, tt_0v70_25c | 4 ps, chgtol=1e-18 | ran through | 12191 | about 780 s |

## Not covered

A charge tolerance of 1e-17 and a larger maximum step were not tried on this deck.
