# Ring bench's operating point failed at the fast corner's upper bands

## What was seen

After the replica amplifiers were added to the bias, the ring bench at ff_0v735_m40c stopped at band 15, and in a second run at band 12, on "Transient op failed, timestep too small" with "trouble with node xbias.b" and every node at NaN. The bias alone solved at the same corner, and the other corners' sweeps ran.

## Cause

The deck's operating point starts from the ring's trip point with every bias node unguessed. The bias core has a second, dead solution, and with the two amplifiers the Newton steps from that start diverged at the fast corner's large band currents.

## Fix

The ring bench's decks and the model's ring fits now take a .nodeset from the bias solved alone at the band, with the rail held at 0.40 V, and add the rail itself at 0.40 V. The first of these without the rail guess still failed at band 12; with it the same deck solved, and the fast corner's whole sweep ran.

## Not covered

The guess is a single rail voltage for every band and corner. A deck that still fails its operating point fails the bench.
