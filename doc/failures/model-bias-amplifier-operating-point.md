# Rebuilt bias stopped the fast corner's operating points

## What was seen

With the rebuilt bias (replica amplifiers on vband and vcell, filtered core line mf), both benches stopped at ff_0v735_m40c before printing a figure.

- `python3 benches/model.py --corner ff_0v735_m40c` stopped in cp1's sweeps. The DC sweeps of prop and the operating point with up off solved, but the operating point with up on at trim code 0 failed through dynamic gmin, true gmin and source stepping ("singular matrix: check nodes xbias.bandb3 and vdd#branch") and then as a transient operating point. With a `.nodeset` of the bias core there, the bench went on and stopped in the same way in the pulse deck, which already held the core's nodeset.
- `python3 benches/ring.py --corner ff_0v735_m40c` stopped at band 15, the first band run whose operating point failed, after bands 0 to 14 had run.

## Cause

The decks held the bias with no hint (the ring bench and cp1's deck) or with a hint of the core's four nodes alone. At -40 C the solver no longer reaches the operating point of the two replica amplifiers and the filtered line from there. The cause inside the solver was not traced further.

## Fix

`fitting.bias_nodeset` now hints the core, mf and every node of both amplifiers (mf, vband, vbd, vbrep, vbtail, vcd, vcrep, vctail and vcell), from the bias solved alone at the deck's band. cp1's deck takes it like the cell and pulse decks, and the ring bench takes it in every run, solved at the run's band with the rail at VDD/2 in the run's own folder. With it, the failing pulse deck and band 15's operating point at ff solved, the latter with the rail guessed at 0.30, 0.40 or 0.50 V alike.

At tt_0v70_25c band 5 of the ring bench started from the same operating point with and without the hint, and its codes moved by 0.01 to 0.40 MHz, because the ring's start from that point took a different phase. That is within the spread that the bench's 1.9 ns windows give a run.

## Runs

The failing decks of the two ff runs, run again with the hint. Band 5 of the ring bench at tt_0v70_25c with the hint, against the same band of a full ring bench run without it. `python3 benches/model.py --corner ff_0v735_m40c --workers 1` and `python3 benches/ring.py --corner ff_0v735_m40c` with the fix.

## Not covered

The hint was not tried on the range crossings. The pump bench and the loop bench build their own decks and were not rerun.
