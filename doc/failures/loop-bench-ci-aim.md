# Loop bench too long for the CI aim

## What was seen

A fresh clone of commit bf1d29e took 95 minutes on 8 cores with an empty HOME: 3 minutes of unit tests, 68 of spec rows and 23 of planted faults. The loop bench took 55 to 72 CPU minutes a corner and was the critical path. Its chain is the block fits, then the settling run, then the locked segment, and the locked segment itself ran three transistor passes in series: a trial en-low pass, the corrected en-low pass and the eight locked periods. The model bench, which the bleed fault reruns at every corner, ran its supply steps, edge noise and jitter estimate one after the other (425 s of wall time at typical).

## Cause

Work that needed nothing from the step before it waited for it. The locked segment's trial pass measured again the ratio of the transistor ring to the fitted ring, which the lead segment's trial pass had measured at nearly the same code and prop more than half an hour earlier. The cell and pulse fits waited for the cp1 fit and the band search, and the model's three estimate parts waited for each other. The settling deck also held devices that do nothing there: the bias's band sources, replicas and amplifiers feed only the ring's rail, which the settling deck holds with a source while the fitted ring stands in for the ring, and two of the eight transistor cells of the window never leave their rails.

## Fix

- The locked segment takes the lead segment's ring ratio and runs only the corrected en-low pass and its eight periods. The pass still stops the bench unless its last two fb periods lie within 10 ps of 4 ns.
- The cell sweeps and the pulse-width run go on a second worker while the band search and the ring fit run (both benches).
- The model bench runs the supply steps, the edge noise and the jitter estimate side by side. The estimate waits for the edge noise only where it adds the edge paths.
- The settling deck keeps the bias's core, filter, bypass and pump reference sinks (15 of its 53 devices) and leaves the rail feeders out.
- Both loop runs keep six cells on transistors (two below the active cell and three above) instead of eight. The check that the window's edge cells end within 50 mV of their rails stays.

## Runs

The model bench at tt_0v70_25c outside signoff took 289 s of wall time against 425 s, with the same figures to the printed digit (jitter_rms_ps 1.4686, bw_min_mhz 2.9391, lock_offset_max_ps 31.77).

Forty settling cycles at tt_0v70_25c from the same fits and start, outside signoff, one ngspice run each:

| settling deck | window | wall time | largest offset difference from the first |
|---|---|---|---|
| whole bias, eight cells | 17 to 24 | 96 s | |
| bias core and pump references, eight cells | 17 to 24 | 88 s | 0.41 ps |
| bias core and pump references, six cells | 18 to 23 | 82 s | 0.49 ps |

The offsets were near 87 ps at the end of those cycles. The 0.4 ps was not traced. The likely cause is the pump currents: the left-out sinks' gate leakage no longer flows through Rfilt, which moved mf by about 60 uV in a DC operating point of the bias at typical.

The CI check of commit d7c6e9b (fresh clone, empty HOME, 8 cores) then took 58.4 minutes, with the loop benches at 24 to 29 minutes of wall time and 38 to 49 CPU minutes each, and the planted faults at 11 minutes. The loop benches started 12 to 14 minutes into the spec stage, since `signoff run` starts runs in the order of the rows.

## Not covered

The settling deck's smaller window and trimmed bias were compared with the whole ones at tt only. Reusing the lead segment's ratio puts the locked segment's en-low pass at the same storage voltages as the lead's (for example 12.94 cells on at ss), and the locked segment's offset moved by -12.6 ps over its eight periods at ss in the CI check, against -3.5 ps in that of commit 73f600b with the smaller replicas and a trial pass of its own; its en-low pass was still speeding up at its end (fb periods 4.0190 to 3.9993 ns). The earlier check's en-low passes were not read here, so the share of the ratio's reuse in that drift is not known. A machine of two cores was not measured.
