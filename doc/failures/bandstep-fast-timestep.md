# Band-step run stopped at the fast corner with the threefold replicas

## What was seen

`make bandstep CORNER=ff_0v735_m40c` at commit 28f0bf7, whose band and cell replicas run at three times their earlier current, stopped in its run of the search's trials with "Timestep too small" 812 ns in, "trouble with node xbias.b", after 23 CPU minutes. That instant is the step from band 12 to band 10, where band1 rises and band2 falls together. The same bench passed at tt_0v70_25c and ss_0v665_125c (worst trials 0.009 and 0.012 count against 0.5), and at ff with the replicas of commit bf1d29e (0.001 count).

## Cause

Not found. xbias.b is the bias core's gate node, which the band step reaches only through mf, whose bypass is closed while preset is high. The threefold replica's band-bit sinks put three times their earlier gate charge on mf at each step.

## Fix

None yet. Two variants of the failing deck (the default solver in place of KLU, and KLU with chgtol 1e-18) were started and stopped before they reached 812 ns, to free the cores for the CI check.

## Runs

The records of the three corners are `doc/records/bandstep-CORNER.txt`; the fast corner's record keeps the failure.

## Not covered

R4-7 at the fast corner is unchecked for the final bias until a band-step run there completes.
