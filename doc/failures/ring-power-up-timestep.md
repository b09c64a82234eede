# Power-up run stopped at the fast corner as the rail current came on

## What was seen

The ring bench's power-up run (the bias alone with the rail held, VDD ramped from 0 in 100 ns, preset high) stopped at ff_0v735_m40c with "Timestep too small" at 491 ns, "trouble with node xbias.b". It had a maximum step of 1 ns. The same deck ran to its end at tt_0v70_25c and ss_0v665_125c.

## Cause

The core is up before the end of the ramp, but the bypassed m filter charges from the 10 uA of Nref5p, so mf reaches the threshold of the band and cell mirrors only at about 450 ns at ff. The rail current then rises from 0.06 to 0.9 mA within 50 ns, and both replica amplifiers slew. With trap and a 1 ns limit the solver lost the step on the core's node b, which is a numerical failure, not a circuit one. The circuit settled in the shorter-step run below.

## Fix

The power-up run takes a maximum step of 0.1 ns. It then ran at all three corners in 37 to 43 CPU seconds, the running-rail ring transient and the two operating points included.

## Runs

`ring.power_up` was run alone at band 5 (tt), 11 (ss) and 1 (ff) before the full ring bench. With the 0.1 ns step at ff the rail current was 1.42 mA at 600 ns and within 0.21 % of its settled 1.859 mA at 1.1 us.

## Not covered

The step was checked only by the run reaching its end and by its settled current against the operating point with preset high (within 0.02 % at ff). No run with a still shorter step was compared.
