# Model ring fit: no operating point at the fast corner

## What was seen

At ff_0v735_m40c the model bench stopped in the band search. The deck for band 1 at mid-code failed its operating point ("Transient op failed, timestep too small") after gmin and source stepping. Bands 8, 4 and 2 had run.

## Cause

The ring fit deck drove cells 1 to 16 low from time zero, so the operating point had to solve the ring with half the cell branches on. The ring bench starts every run at code 0 and never met this case. With the `.nodeset` on one ring node alone, the Newton solve did not converge at -40 C for band 1.

## Fix

Every b line of the model's ring decks now rests at VDD through the 10 ns start and moves to the segment's code at the first segment. Band 1 then gave 3.979 GHz at mid-code, and the search went on.

## Runs

`python3 benches/model.py --corner ff_0v735_m40c`, before and after the change, with a single-band check of bands 1 and 5.

## Not covered

The slow and typical corners never failed this way, and no other band or code was tried as a starting state.
