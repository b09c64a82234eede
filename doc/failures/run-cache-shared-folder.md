# Run cache stored another run's half-written file

## What was seen

The CI check of commit 4a4f103 on this session's machine passed its spec stage (SIGNOFF OPEN, every failed row pending) and then failed the planted bleed fault: the fault copy's model bench at tt_0v70_25c stopped with "the number of columns changed from 12 to 18 at row 8513" while it read a waveform back, so `clean_handover` gave no value there.

## Cause

The run cache stored with each run every file of its folder that changed while the run went on. The jitter estimate runs its two kick decks side by side in one folder, so each deck's entry also took the other's output file as it stood at that moment, half written. In the fault copy both decks were taken from the cache, and each copied its own file and the other's over the same names, so one file ended as a mix of two.

## Fix

A cached run stores only its log and the files that its own `wrdata` and `write` commands name, with the expected outputs (`deck_outputs` in `sdpll/spice.py`), and a reused run writes only those into its folder. A test has another run write a file in the same folder during a run, and checks that the entry leaves it out and that a reuse leaves it alone.

## Runs

The CI check of commit 4a4f103 (fresh clone, empty HOME, 8 cores), whose fault run's log is under build/signoff/sdpll/faults/bleed_wrong_rail of its clone. After the fix (commit afe3bc2's tree), the model bench was run at the three corners outside signoff on a fresh clone with one cache (0 mid-swing clamps at each corner, 1485 to 1567 s of wall time side by side, beside a faults-only sign-off run), and then on a second clone with the bleed patch applied and the same cache. There it took 42 of its 77 batch runs from the cache, the jitter's two kick decks among them, ran the 35 whose circuit holds the storage cell, and gave 12, 18 and 9 mid-swing clamps at tt, ss and ff in 324 to 357 s of wall time.

That faults-only run, `signoff run signoff/sdpll.toml --only faults` on the check's clone at commit afe3bc2 with its cache emptied and the Makefile's cache setting, ran each fault's bench first: the bleed fault's model bench gave 12 and 18 mid-swing clamps at tt and ss, the free fourth cell 59 divider miscounts at each corner, and the unlatched watchdog one failed logic check. It then began the clean rows, the ring bench among them, and was stopped before its verdict, with the bleed fault's ff run unfinished.

## Not covered

No whole CI check was run after the fix. Two runs that write the same file name in one folder at the same time would still overwrite each other, with or without the cache; no bench does that.
