# Three seeds found no operating point at the fast corner's band 0

## What was seen

In the ring bench's mismatch run at ff_0v735_m40c, seeds 5, 6 and 7 of the eight gave no operating point at band 0 with no cell on. Gmin stepping, source stepping and the transient operating point all failed, every node ended at NaN, and the log named "trouble with node xbias.b". The retry from the seed's own bias solved alone failed in the same way. The same seeds solved at band 15 with every cell on, and the other five seeds solved at band 0 (3.000 to 3.283 GHz).

## Cause

The failure is in the solver, not in the circuit. Seeds 5 and 6 were powered up from 0 V in their bench deck (supply and high inputs rising in 100 ns, preset high until 1.5 us, then low, to 2 us). Both came up in the normal state and stayed there:

| node | seed 5 | seed 6 |
|---|---|---|
| kick | 3.9 mV | 4.1 mV |
| b, a, g | 0.260, 0.340, 0.293 V | 0.262, 0.331, 0.302 V |
| m and mf | 0.3874 V | 0.3836 V |
| vband, vcell | 0.420, 0.463 V | 0.421, 0.476 V |
| rail (iband, mean) | 0.3166 V | 0.3153 V |
| vbrep, vcrep against the rail | +3.9, -20.6 mV | -30.9, +19.4 mV |
| ring at 1.49 us and 2 us | 3.2204, 3.2201 GHz | 3.3341, 3.3338 GHz |

No node sits at a rail, and neither the core's start-up device nor an amplifier output is stuck. A DC sweep of the supply from 0 V in 5 mV steps reached 0.735 V for seeds 5 and 7, and the point it ended on solved seed 5's bench deck when every node was given as `.nodeset` (3.2168 GHz). Seed 6's sweep stopped near 0.2 V on the same "trouble with node xbias.b" in 5 mV and in 1 mV steps, before the core starts, so the sweep is not a reliable start either. The earlier hint of every node at the nominal's values had failed, so the solver needs very nearly the seed's own solution to start from.

## Fix

A seed whose operating point fails from the nominal hint now solves its own bias alone (the rail held at the nominal hint's guess of 0.40 V), and every node of that solution is held as `.ic` while the whole deck's operating point is found. Held this way the solver needs no path from a guess, and mf starts at the seed's own settled value. The first try from the nominal hint is unchanged.

A power-up from 0 V in the seed's own bench deck checked this start. It raised the supply and every high input in 100 ns, held preset high until 0.8 us, ran 50 ns more, and then held every node at its end state as `.ic` for a rerun. This took 684 to 712 CPU seconds a seed against about 15 s for the bias solved alone. The power-up's own last 2 ns read 3.2195, 3.3333 and 3.3195 GHz for seeds 5, 6 and 7. From the bias solved alone, the bench read 3.2173, 3.3306 and 3.3178 GHz, and 3.2192, 3.3325 and 3.3197 GHz with the bias's rail held at 0.317 V, the band's running rail. The bench keeps the 0.40 V guess of the nominal hint, which reads about 0.06 % low, like the seeds that solve from the nominal hint (below). Scratch runs, commit b3767f7.

### The retry failed on the CI machine

The landing CI of commit ea3f398 printed no cover_low_mismatch figure at ff_0v735_m40c: one seed failed both tries there. The same commit's mismatch part gave every seed a figure on this machine, both on the netlist that signoff wrote for the ring bench and on the bench's own one (3.2173, 3.3306 and 3.3178 GHz for seeds 5, 6 and 7 from their own hints). The part of the CI log on record names neither the seed nor the failing step, so the cause is not known. These seeds need very nearly their own solution to start from, and a small difference in the CI machine's arithmetic may be enough to tip one of them over.

A seed whose own hint fails as well is now powered up from 0 V in its bench deck, as in the check above, and its frequency is read over the last 1.9 ns of the power-up (`power_up_frequency`). No operating point is solved there, since every node starts at 0 V with the supply (`uic`). Seed 5 read 3.2192 GHz this way in 662 s of CPU, against 3.2173 GHz from its own hint and 3.2195 GHz from the earlier power-up. Scratch run on the ring bench's signoff netlist, this commit's parent.

A transient started without an operating point from a state held at the nominal deck's nodes was tried first and dropped. The cell replica's output vcell stepped from its held 0.47 V to 1.20 V in the first time step and drifted back over tens of nanoseconds, and the ring read two or three edges in its window.

## Runs

The ring bench's mismatch part (`mismatch_ends`) at ff_0v735_m40c, outside signoff, at commit 5897ce6, with the power-up start:

| seed | band 0, code 0 (GHz) | band 15, code 32 (GHz) |
|---|---|---|
| 1 | 3.1424 | 7.2117 |
| 2 | 3.2827 | 7.3232 |
| 3 | 3.0003 | 6.9711 |
| 4 | 3.2149 | 7.3616 |
| 5 | 3.2198 | 7.5427 |
| 6 | 3.3333 | 7.4301 |
| 7 | 3.3201 | 7.2434 |
| 8 | 3.2317 | 7.1831 |

Seeds 5, 6 and 7 ran from their own hints and agreed with their power-ups within 0.02 % (3.2195, 3.3333 and 3.3195 GHz). The highest band 0 is seed 6's 3.333 GHz against the limit of 3.6 GHz. The part took 33 ngspice runs and 2194 s of CPU (1420 s of wall time on two workers). A failing seed took 684 to 712 s in runs of its own, its failed first try and its rerun included.

With the bias solved alone as the start (the bench as it stands), the same part read 3.2173, 3.3306 and 3.3178 GHz for seeds 5, 6 and 7 at band 0, every other end as in the table, and took 330 s of CPU (169 s of wall time on two workers). The highest band 0 is then seed 6's 3.331 GHz.

## Not covered

- The seeds that solve from the nominal hint start at the ring's balanced operating point, where the rail sits near 0.425 V against 0.317 V running, and are measured 10.4 ns later. On seed 5 that start read 3.2168 GHz against 3.2198 GHz from the power-up's end, so those seeds may read about 0.1 % low.
- At the running rail of about 0.317 V both replica amplifiers' tails are starved in the nominal as well. With the bias alone and the rail held there, the band tail carries 74 uA of its 120 uA and the cell tail 18.7 uA of its 30 uA, with about 35 mV across each tail device. The amplifiers still hold their replicas, with offsets of up to 31 mV in these seeds.
