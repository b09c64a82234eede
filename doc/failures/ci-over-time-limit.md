# Landing CI did not finish within its 7200 s

## What was seen

The CI run of the landing after commit 9d152dc did not finish within 7200 s, so nothing landed. The same check on this machine (fresh clone, empty HOME, 8 cores) had taken 104 minutes, with the settling run at 240 cycles; the typical settling run has since gone to 320 cycles (see the note "Settling run still moving at typical after 240 cycles"), which adds about 17 minutes. The CI host is therefore at least 15 % slower than this machine, and the check had no room left.

The run folders of that local check show where the time went. `signoff run` starts runs in the order of the rows, eight at a time, so the three loop benches started 16, 22 and 23 minutes in, behind the ring runs (about 20 minutes each) and the divider runs (13 to 24 minutes). In each loop bench the block fits took 6 minutes, the settling run 39 to 51 minutes, and the transistor run's two passes 36 to 55 minutes (en-low pass 9 to 15, ten-cycle pass 27 to 40), so the fast corner's loop bench ended 82 minutes in. The planted faults then ran for 22 minutes, set by the divider's 4 GHz run at the fast corner, which stopped once on a timestep too small and was rerun at half the step.

## Cause

Both loop runs spent most of their time on the 32 storage cells (768 of about 960 devices in the settling deck and of about 1300 in the transistor deck), although all but the one or two active cells sit at a rail for the whole run and only load the shared pump and bias lines. The divider bench ran its 332 ns at 4 GHz and its top-frequency run one after the other.

## Fix

Both loop runs now keep on transistors only the active cell, three cells below it and four above (the settling run moves the array up by half a cell). Every other cell is held at its rail through 10 kOhm, with its a output static, and puts on upc, dncb, vbp2 and vbn2 the gate load of its devices there (0.042 fF a fin and 20 nm of length, the rule that the model's pulse deck uses for the cells it leaves out). The settling run fails if either edge cell of the window ends more than 50 mV from its rail. `python3 benches/loop.py --full-array` keeps every cell on transistors.

The divider bench splits the fixed sequence into three runs of about equal length (the MASH cycles included) at moduli of 16 or more, which leave the divider in the state of its idle start-up, and runs them with the top-frequency run side by side, one ngspice run each. Each later run repeats the last period of the one before, so every change of the sequence is still counted, and the MASH cycles follow the last. At the fast corner the parts still stalled at 5 ps, so there they start at 2.5 ps (see the note "Divider bench stopped on a timestep too small").

## Runs

Trial runs at tt_0v70_25c outside signoff, from the settling and en-low decks of that local check with the array replaced by the held-cell array that the bench now builds (cells 5 to 12 in the settling deck, 6 to 13 in the transistor deck):

| deck | CPU, full array | CPU, window | largest change |
|---|---|---|---|
| settling run, 13 reference cycles | 261 s | 107 s | fb-to-ref offset 0.75 ps over the first 12 cycles (about 100 ps each) |
| transistor deck with en low, 8 ns | 384 s | 211 s | ring output edges 0.46 ps, fb edges 0.25 ps, supply current 0.35 % |

Both decks took the same number of time steps with and without the held cells (4513 against 4484, and 5169 against 5208), so the saving is in device evaluation alone. A 5 ps in place of a 4 ps maximum step in the transistor deck saved nothing (399 s against 384 s for the 8 ns), because the ring's edges set the step there, and the gear method made the settling run slower. Neither was kept.

The CI check of commit 7c246c4 on this machine, with these changes, took 87 minutes (5216 s) against 104, and ended SIGNOFF OPEN. The loop benches took 73, 57 and 76 CPU minutes (45, 35 and 46 minutes of wall time), and the planted faults 15 minutes. The loop figures moved little against the whole array (offset in lock 9.1 against 8.6 ps at typical in a full-array rerun at 320 cycles, shortening 5.69 against 6.02 ps, spur -48.5 against -48.8 dBc, power unchanged), but the model row at the fast corner went from 20.23 to 17.47 %, and the slow corner's offset in lock from 3.3 to 17.1 ps over a settling run that was also 80 cycles longer. At the slow corner the offset undershoots to -3.7 ps near cycle 170 and then creeps up to its static value over the last 150 cycles, so most of that change is the run's length. A rerun of the check's slow settling deck with the whole array (3865 CPU seconds) tracked the held-cell run within 2.4 ps over all 320 cycles and ended at 16.6 ps against 17.1 ps. The other CPU times are in the "CPU time" section of the sdpll document.

## Not covered

No full-array loop bench run has been made since this change (only the slow settling deck above); `--full-array` is there for one. The held cells' gate loads come from the fin rule, not from an AC run of a held cell, and they carry no gate or junction leakage onto the bias lines, which may matter at 125 C. The CI host was at least 15 % slower than this machine in the last check, so 87 minutes here leaves less room there than the figure suggests.
