# Operating points with the replica amplifiers in the bias

## What was seen

After the replica amplifiers and the filtered core line were added to the bias, decks that had solved before stopped at ff_0v735_m40c on "Transient op failed, timestep too small", mostly with "trouble with node xbias.b" and every node at NaN:

- the ring bench at band 15 and, in a second run, at band 12;
- the model bench in cp1's sweeps (up on at trim code 0) and then in the pulse deck;
- the bias solved alone, as the hint for the others, at band 1 once Nref1 ran at 2 fins, and at band 10 in the final design;
- the rail noise deck of the jitter estimate, once its hint held every node of both amplifiers.

The bias alone and the other corners solved.

## Cause

The core has a second, dead solution, and from the decks' starting guess the Newton steps through the two amplifiers' loops diverged at the fast corner's large currents. The solver's path depends on the hint: a hint of the amplifiers' inner nodes (vbd, vbtail, vcd, vctail) helped cp1's and the pulse decks with the first rebuilt bias and stopped the rail noise deck with the final one. The cause inside the solver was not traced.

## Fix

- The bias solved alone takes a guess of its core (a 0.33 V, b 0.49 V, p VDD - 0.29 V, m and mf 0.29 V) and a 1 TOhm shunt on every node (`.option rshunt`), which moves mf by about 1 uV through Rfilt. It runs in a folder of its own for every call, since the benches' decks are built side by side.
- Block decks take the core, mf and the amplifiers' outputs (vband, vbrep, vcrep, vcell) from it (fitting.BIAS_HINT), cp1's deck included.
- Ring decks take every bias node (fitting.BIAS_NODES) with the rail guessed at 0.40 V and the stages at 0.20 V, and no longer guess n1 at ground. The band-step and power-up runs hold n1 at ground through `.ic` and solve with KLU instead.
- The loop's decks start with uic, so they take every bias node from the bias solved alone as `.ic`; mf would otherwise take the filter's 64 us to charge.

## Runs

The failing decks rerun as operating points with each hint, outside signoff; then the ring bench at ff (all 16 bands, commit 730b278's hints) and the model bench at all three corners.

## Not covered

The hints were not tried at the range crossings, and the pump bench builds its own decks. A deck whose operating point still fails stops its bench.

## Retry with a smaller hint

The final design's rail noise deck at ff failed with the hint of the core and the amplifiers' outputs, and solved with the core alone; the same hint had solved it one change earlier. `spice.run` therefore runs a deck whose operating point fails once more with its bias hint cut back to the core's nodes, and once more without it, and keeps the failed runs' logs beside the deck (`STEM.op0.log`, `STEM.op1.log`). A deck that fails all three stops its bench.
