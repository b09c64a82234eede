# Settling run stopped at a 200 ps step and at a pause on a reference edge

## What was seen

The settling run takes about 55 CPU minutes a corner, so a maximum time step of 200 ps instead of 40 ps was tried, together with pauses every 20 reference cycles that report its progress. In a 30-cycle settling run at tt_0v70_25c (schematic, fitted ring and divider, KLU, chgtol 1e-18), ngspice stopped with "Timestep too small" at 76 ns, the rising edge of the 19th reference cycle, with "trouble with node preset". The same deck with the 200 ps step and no pauses stopped at the same time. With the 40 ps step and the pauses, it stopped at 84 ns, which is the second pause and also a rising reference edge. With the pauses moved a quarter period after the reference edges, it stopped on resuming at the first pause (85 ns).

## Cause

With a 200 ps step the solver enters a reference edge from too long a step. A resumed transient restarts from the paused point without the state that its last steps built up, and this deck, with its storage nodes held by leakage and chgtol at 1e-18, does not survive that restart. The cause inside the solver was not traced further.

## Fix

The settling run keeps its 40 ps maximum step, which ran 240 cycles at every corner in the CI check of the first loop, and it is never paused. Its progress comes from ngspice's interactive form instead, which prints the transient's time as it runs while batch mode prints nothing. The loop bench runs its long decks that way and reports every 20 reference cycles, and the time lines are kept out of the log.

## Runs

`benches/loop.py` functions `fit_ring` and `settle` at tt_0v70_25c with the settling run cut to 30 cycles (45 for the moved pauses and for the interactive run), once with each variant of the deck.

## Not covered

The 12 % saving of a 200 ps step is not taken, so the settling run stays the loop bench's longest part. Other steps between 40 and 200 ps were not tried.

Under `signoff run` the sign-off's own ngspice init file sets `norefvalue`, which turns the time print off, so the loop bench reports no cycles there and only `make loop` shows them. Any `set` or `unset` of `norefvalue` in the deck also left the print off in ngspice 45, so the deck cannot turn it back on.
