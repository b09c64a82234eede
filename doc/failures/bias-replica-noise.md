# Band replica's noise kept the bias group above 1 ps

## What was seen

With the core's output filtered and the band replica held at the rail at a mirror ratio of 16 to the rail at band 11 (96 fins, 240 uA, amplifier tail 10 uA), the model bench at tt_0v70_25c (commit 6f22955, outside signoff) gave a jitter estimate of 2.51 ps, with the bias group at 2.43 ps. The three largest sources were the replica's sink Nvbsink (1.67 ps), its source Nvbsource (1.24 ps) and its switch Nvbswitch (0.88 ps), then the amplifier's four devices (0.31 to 0.34 ps each) and the filter resistor Rfilt (0.27 ps).

## Cause

The replica's current noise reaches the rail multiplied by the mirror ratio, as the core's did before the filter. Its density is flat from 1 to 10 MHz (4.9e-21 against 4.3e-21 A^2/Hz for Nvbsink into the rail), so it is thermal noise, and longer devices would not cut it. The sources have about 0.25 V from VDD to the rail at ss_0v665_125c for the switch and the source together, which leaves no room for a lower gm/I or for degeneration. A mirror ratio of 16 therefore leaves the replica about four times as loud as the band sources themselves.

## Fix

The replica was made four times larger (384 fins, 960 uA, a mirror ratio of 4 at band 11) and the amplifier's tail four times larger (40 uA), with Cvband at 4 pF to keep the amplifier's bandwidth. The same model bench run at tt then gave 1.46 ps, with the bias group at 1.33 ps (Nvbsink 0.83, Nvbsource 0.62, Nvbswitch 0.44, the base source 0.29 and Rfilt 0.27 ps). The replica costs about 0.7 mW at 0.7 V.

## Not covered

The bias group is still above the 1 ps of the project row bias_jitter_ps. A replica near 2 mA would reach it, at about 1.4 mW of replica current, and a slower amplifier in LOCKED would filter the replica but delay the supply correction that R4-9 asks to be fast. Neither was built.
