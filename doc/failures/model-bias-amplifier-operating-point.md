# Rebuilt bias stopped the fast corner's operating points

## What was seen

With the rebuilt bias (replica amplifiers on vband and vcell, filtered core line mf), both benches stopped at ff_0v735_m40c before printing a figure.

- `python3 benches/model.py --corner ff_0v735_m40c` stopped in cp1's sweeps. The DC sweeps of prop and the operating point with up off solved, but the operating point with up on at trim code 0 failed through dynamic gmin, true gmin and source stepping ("singular matrix: check nodes xbias.bandb3 and vdd#branch") and then as a transient operating point. With a `.nodeset` of the bias core there, the bench went on and stopped in the same way in the pulse deck, which already held the core's nodeset.
- `python3 benches/ring.py --corner ff_0v735_m40c` stopped at band 15, the first band run whose operating point failed, after bands 0 to 14 had run.

## Cause

The decks held the bias with no hint (the ring bench and cp1's deck) or with a hint of the core's four nodes alone. At -40 C the solver no longer reaches the operating point of the two replica amplifiers and the filtered line from there. The cause inside the solver was not traced further.

## Fix

`fitting.bias_nodeset` now hints the core, its filtered line mf and, for a deck that holds the rail at the hint's voltage, every node of both amplifiers (vband, vbd, vbrep, vbtail, vcd, vcrep, vctail and vcell), from the bias solved alone at the deck's band. cp1's deck takes the whole hint like the cell and pulse decks, with the rail at VDD/2 as they hold it, and the failing pulse deck then solved at ff. The ring bench takes the core's and mf's hint in every run, solved at the run's band in the run's own folder. The whole hint there, solved with the rail at VDD/2, stopped band 8 at ff, whose rail sits at 0.48 V in its operating point, and the core's hint solved bands 8 and 15 with the rail guessed at 0.37 or 0.45 V alike.

At tt_0v70_25c band 5 of the ring bench started from the same operating point with and without the whole hint, and its codes moved by 0.01 to 0.40 MHz, because the ring's start from that point took a different phase. That is within the spread that the bench's 1.9 ns windows give a run. Band 8 at ff gave 5.510 to 6.045 GHz with the core's hint, as it did with none.

## Runs

The failing decks of the two ff runs, run again as operating points with each hint. Band 5 of the ring bench at tt_0v70_25c with the whole hint, against the same band of a full ring bench run without it, and bands 8 and 15 at ff_0v735_m40c with the core's hint. `python3 benches/model.py --corner ff_0v735_m40c --workers 1` and `python3 benches/ring.py --corner ff_0v735_m40c` with the fix.

## Not covered

The hint was not tried on the range crossings. The pump bench and the loop bench build their own decks and were not rerun.
