# Transistor segments start with mf kicked by about 1 mV

## What was seen

The loop bench's trial en-low pass at ff_0v735_m40c measured the transistor ring 12600 ppm faster than the fitted ring at the same storage voltages with the threefold replicas of commit 28f0bf7, against 3860 ppm with the replicas of commit bf1d29e, and 8160 ppm at tt_0v70_25c. A copy of the trial deck that wrote the bias's nodes showed mf at 0.28905 V at the start, 0.28993 V after 1 ns and there for the rest of the pass, while m settled at 0.28902 V. In the bias's own operating point mf sits about 70 uV below m.

## Cause

The transistor decks start with `uic`. Nodes whose capacitance is mostly the devices' own do not start at their `.ic` values (the replica drains vbrep and vcrep started near 0 V and m near 0.26 V although each had its operating-point value in the `.ic` line), so they swing in the first nanosecond and kick mf through the gate capacitance of the mirror sinks. Cfilt then holds the kick for the filter's time constant of about 64 us, and 0.9 mV on mf moves the rail current by about 2 %. The larger replicas put three times the gate capacitance on mf. Starting every node of the bias from its operating point at the fitted ring's rail voltage gave the same ratio (12530 ppm at ff), so the `.ic` values are not the cause.

## Fix

The transistor deck now holds mf at its operating point, the `.ic` value from the bias solved alone, through a switch of 1 Ohm that opens at 2 ns (`mf_hold` in `benches/loop.py`), which is the start-up that the en-low pass already leaves out of its period check. The product does the same with PRESET's bypass, which ties mf to m until it has settled. Open, the switch leaks 1 aA a mV.

In 24 ns en-low passes from the fitted ring's code for 4.0 GHz (schematic, outside signoff, fits of this commit's loop bench), mf then stayed within 2 uV of its start at tt_0v70_25c and within 27 uV at ss_0v665_125c, and the transistor ring ran 415, 749 and 358 ppm off the fitted ring at tt, ss and ff, against 7840 ppm at tt without the hold. Its fb periods were flat within 1 ps from the first at tt and ff. At ss the first period was 14 ps long and the third on within 0.3 ps, because the core's m still settles there for about 20 ns, and mf follows it only through Rfilt.

With the ring this close to the fitted one, the lead segment's first en-low pass keeps its storage voltages where its last two fb periods lie within 10 ps of 4 ns, and only a pass that misses them is corrected and run again. That drops one pass of each loop bench. The passes are cut from 24 to 20 ns, which still leave the ss start-up's long period ahead of the two periods that the check reads.

## Runs

`benches/loop.py` functions `fit_blocks` and `enable_low_pass` at tt and ff outside signoff, and the probe copy of the ff trial deck, each at commit 28f0bf7. The hold was tried with a copy of the en-low deck (24 ns, with and without the hold at tt; with it at ss and ff), and the loop bench of commit 34d70ca was then run at the three corners outside signoff, side by side. Each corner's first en-low pass stood (ring 351, 676 and 376 ppm off the fitted one at tt, ss and ff), every row that the bench measures was met, and the bench took 3763, 3360 and 4375 s of CPU with its block fits taken from the run cache, against 5374, 4556 and 5863 s in the CI check of commit ff16bfc on the same machine with the trial pass and 24 ns passes. The locked segment's offset still moved by -6.1, -10.7 and -5.2 ps over its eight periods, so the kick was not the cause of that drift (`locked-spur-drift` in `signoff/pending`).

## Not covered

An operating point that solves with the ring and divider in place of `uic` was not tried. The settling deck, whose ring is behavioural and whose bias has no rail feeders, moved mf by 9 uV at tt in a four-cycle copy, so it is left without the hold. The CI checks before this change carry about 2 % of extra rail current in the loop bench's power and spur figures.
