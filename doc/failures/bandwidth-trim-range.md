# Bandwidth and peaking missed with trims of 0.5x to 1.44x

## What was seen

In the CI check of commit 9d152dc (and again in that of 7c246c4) the model bench gave, with the first trim table, a least bandwidth of 1.44 MHz at ss_0v665_125c with cp1 at its top code, a largest bandwidth of 4.86 MHz at ff_0v735_m40c with both trims at their lowest code, and peaking of 2.00, 2.51 and 2.86 dB at tt, ss and ff.

## Cause

Two gains of the first landing's ring are not controlled over the corners. Kprop is 0.54, 1.50 and 3.24 GHz/V at ss, tt and ff, because the prop device's current is referenced to nothing, and Ki varies 7 to 9 times over the active cell's travel, because the cell branch is steep and the threshold sits below its half-current point. With trims of 0.5x to 1.44x, no cp1 code brought the slow corner's crossover up to 2 MHz or the fast one's down, and no cp2 code brought the largest Ki (doubled during hand-over) low enough for 1.5 dB. The table's rule, wz near wc / 10 for the mean Ki, did not look at the worst position at all.

## Fix

The trims are widened to what the spread needs, as the plan allows (more bits or a coarser step): cp1 gives (4 + 3 code) / 16 of nominal (0.25x to 3.06x), cp2 (2 + code) / 16 (0.125x to 1.06x), nominal at codes 4 and 14, which the logic holds until it has trimmed and the pump and loop benches use. In cp1 the fixed leg became 8 fins and the trim legs 6, 12, 24 and 48 fins, each with its switch at the same current density. In cp2 the fixed leg became 2 fins. The table is chosen by `model.margin_trims` over all 256 pairs, judged at the worst settled position and the hand-over: the pair with the most cp2 current that keeps 15 % margin to 2 MHz, 4 MHz and 1.5 dB. `benches/trim_table.py` writes `sdpll/trim_table.py` from the three fits. A first try with cp1 at (4 + 2 code) / 16 (up to 2.125x) left the slow corner 2.8 % above 2 MHz, so the step was made 3/16. The table's first rule, 15 % at the corners only, left three of the four range crossings missing a row; the table now also takes the crossing fits (see the README, Model figures).

## Runs

Schematic blocks and the model fitted to them, outside signoff, commit a3716e9, `python3 benches/model.py --corner C` at each corner (records in `doc/records/model-C.txt`): bw_min/bw_max 2.79/3.37, 2.71/3.30 and 2.64/3.23 MHz, peaking 1.20, 1.26 and 1.27 dB, lock_offset_max_ps 31.6, 21.6 and 37.4 at tt, ss and ff, no clamps. The planted bleed fault still gave 16 clamps at tt and at ss.

## Not covered

The prop path (R3-1) and the branch (R3-3) are not changed, so the trims carry the whole spread. At ff cp2 sits at its lowest code, and the static offset of the steady-lock run (37.4 ps) is 6.5 % under its limit. At the range crossings (README, Range crossings) the table, chosen from the corner and crossing fits together, meets the model rows at three of four crossings; the fast models at 125 C and 0.665 V lock in the same band as the fast corner at -40 C with about half its Kprop, and no pair of a band-indexed table meets both. The transistor loop runs at the nominal trims, not the table's.
