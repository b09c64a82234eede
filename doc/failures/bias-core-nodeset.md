# Storage cell and pulse decks found no operating point at ff with cp2 at code 14

## What was seen

After the trims were widened, the model bench at ff_0v735_m40c stopped twice. First the storage cell's DC deck: the sweep over b failed at b = 0 with "trouble with node xbias.b" after gmin and source stepping had failed, and "singular matrix" at the storage cell's `nphi` device node. With that deck mended, the pulse-width transient failed its operating point in the same way. Both decks had solved at every corner with cp2 at code 8, which gives the same current through other legs of the trim mirror (code 14 is the fixed two fins and the 2, 4 and 8 fin legs).

## Cause

The bias core is self-biased (Nref1 to Nref4p around Rref), and the all-off state is also a solution. The change of trim legs moved the solver's path from the deck's initial guess, and at -40 C it ended in neither state. `.option rshunt=1e11` did not help the cell deck.

## Fix

`fitting.bias_nodeset` solves the bias alone (band, rail and the two pump reference diodes) and gives its core nodes b, a, p and m to the cell and pulse decks as a `.nodeset`. With it both decks solve at ff in 8 and 25 s of CPU.

## Runs

Schematic runs outside signoff: `python3 benches/model.py --corner ff_0v735_m40c` failed in the cell deck and then in the pulse deck; `fitting.cell_sweeps` and `fitting.pulse_widths` were then run alone at ff with the nodeset and solved. The model bench with the nodeset ran at all three corners (see the README, Model figures).

## Not covered

The other decks that hold the bias (the ring decks, the cp1 sweeps, the pump bench and the loop bench) do not take the nodeset. They solved in the pump and loop bench runs of commit a3716e9 at all three corners and in the crossing runs of commit a2c8798, but their operating points have the same two solutions.
