# Band-step run stopped at the fast corner with the threefold replicas

## What was seen

`make bandstep CORNER=ff_0v735_m40c` at commit 28f0bf7, whose band and cell replicas run at three times their earlier current, stopped in its run of the search's trials with "Timestep too small" 812 ns in, "trouble with node xbias.b", after 23 CPU minutes. That instant is the step from band 12 to band 10, where band1 rises and band2 falls together. The same bench passed at tt_0v70_25c and ss_0v665_125c (worst trials 0.009 and 0.012 count against 0.5), and at ff with the replicas of commit bf1d29e (0.001 count).

## Cause

A numerical one. The step's two band bits switch at the same instant, and at the default charge tolerance the solver could not get through that edge with the larger band-bit sinks of the cell replica. xbias.b is the bias core's gate node, which the band step reaches only through mf, whose bypass is closed while preset is high. The cause inside the solver was not traced further.

## Fix

None kept. The failing deck, run again alone with `chgtol=1e-18` beside KLU (the tolerance the loop's settling deck uses), ran to its end (2.02 us); with the default solver in place of KLU it stopped at the same instant. With that tolerance in the bench, though, every corner then failed the bench's own test of its reference runs: each band alone from its operating point still moved by -0.099, -0.075 and -0.070 count over one window at the end of its 500 ns at tt, ss and ff, against 0.05 (it had been -0.011 to -0.027 count at the default tolerance). Run for 1000 ns, band 8 alone settled at tt (-0.020 count) and ss (+0.018 count) but moved by +0.147 count at ff. In that run mf, vband and vcell had settled within 2 uV by 500 ns, while the rail's mean over 2000 time points still wandered by about 0.3 mV, so the drift lies in the ring and its rail, and was not traced. The bench was left as it was.

## Runs

The failing deck `steps1.sp` outside the bench with the two solver settings, then `make bandstep` at every corner with the tighter tolerance, first with 500 ns and then with 1000 ns band-alone runs, stopped once band 8 had been read. Only the records of the unchanged bench are kept in `doc/records/bandstep-CORNER.txt`.

## Not covered

R4-7 at the fast corner is unchecked for the final bias until a band-step run there completes, and the slow drift of the band-alone runs at the tight tolerance is not explained.
