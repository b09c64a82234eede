# Band replica's noise kept the bias group above 1 ps

## What was seen

With the core's output filtered and the band replica held at the rail at a mirror ratio of 16 to the rail at band 11 (96 fins, 240 uA, amplifier tail 10 uA), the model bench at tt_0v70_25c (commit 6f22955, outside signoff) gave a jitter estimate of 2.51 ps, with the bias group at 2.43 ps. The three largest sources were the replica's sink Nvbsink (1.67 ps), its source Nvbsource (1.24 ps) and its switch Nvbswitch (0.88 ps), then the amplifier's four devices (0.31 to 0.34 ps each) and the filter resistor Rfilt (0.27 ps).

## Cause

The replica's current noise reaches the rail multiplied by the mirror ratio, as the core's did before the filter. Its density is flat from 1 to 10 MHz (4.9e-21 against 4.3e-21 A^2/Hz for Nvbsink into the rail), so it is thermal noise, and longer devices would not cut it. The sources have about 0.25 V from VDD to the rail at ss_0v665_125c for the switch and the source together, which leaves no room for a lower gm/I or for degeneration. A mirror ratio of 16 therefore leaves the replica about four times as loud as the band sources themselves.

## Fix

The replica was made four times larger (384 fins, 960 uA, a mirror ratio of 4 at band 11) and the amplifier's tail four times larger (40 uA), with Cvband at 4 pF to keep the amplifier's bandwidth. The same model bench run at tt then gave 1.46 ps, with the bias group at 1.33 ps (Nvbsink 0.83, Nvbsource 0.62, Nvbswitch 0.44, the base source 0.29 and Rfilt 0.27 ps). The replica costs about 0.7 mW at 0.7 V.

## Further attempts

Both were run with the model bench at every corner, outside signoff, and each figure below is the bias group of the jitter estimate at tt, ss and ff.

3. The band replica three times larger again (1152 fins, 2.88 mA, a mirror ratio of 1.33 at band 11), its amplifier's devices and Cvband (12 pF) scaled with it so that its loop keeps its poles (bf1d29e with these sizes; the fast corner's run also with the supply-drift hint of attempt 4): 0.964, 0.834 and 1.046 ps. The fast corner missed. There the cell replica had become as loud as the band replica (Nvcsource 0.364 ps and Nvcsink 0.336 ps against Nvbsink 0.444 ps), since at band 1 the cell branches carry a larger share of the rail. A four times larger band replica gave 0.898 ps at tt, and its operating points failed at ff in the cp1 and branch sweeps, with and without a 1 TOhm shunt on every node, so it was not taken further.
4. Attempt 3 with the cell replica three times larger too (commit 28f0bf7, 180 uA at band 0 plus 22.5 uA a band step, its amplifier and Cvcell, 1.5 pF, scaled with it): 0.875, 0.806 and 0.954 ps, with the whole estimate at 1.07, 0.96 and 1.28 ps. The amplifiers' headroom at ss_0v665_125c is unchanged (the replica's drain 7 mV below a 0.42 V rail, the tail node at 0.21 V, vband at 0.35 V), because every device kept its current density.

Attempt 4 is the design. The supply-drift deck of the model bench, which had no bias hint, failed its operating point at ff with the larger replica, so it now takes the same hint as the ring decks.

## Cost

The replicas and their amplifiers draw about 2 mA more, 1.4 mW at 0.7 V: the ring bench's supply power at the locked band (ring and bias) is 4.46, 4.52 and 4.70 mW at tt, ss and ff in runs of commit 28f0bf7 outside signoff. Cvband and Cvcell add about 4500 um2 to the analog area estimate (19700 um2 against 15200). The ring bench's power-up row moved from 0.093, 0.126 and 0.051 % to 0.264, 0.452 and 0.136 % against 0.5 %, so the slow corner keeps only a tenth of its limit; R5-4's faster charge of mf in PRESET is the fix for that.

## Not covered

The replicas' own mismatch is not counted here: one instance of each sets the rail current (R5-1).
