# Band-step runs found no operating point at the fast corner

## What was seen

The first band-step run at ff_0v735_m40c (resistors x1.15, capacitors x1.10) stopped in the settled run of band 7, the fourth band of its search, with "Transient op failed, timestep too small" after gmin and source stepping had failed. The runs of bands 8, 4 and 6 before it had solved. The deck is the ring bench's testbench with cells 1 to 16 on from the start and the bias's preset input high.

## Cause

The testbench starts the ring with `.nodeset v(xring.n1)=0`. Once the nodeset is released the solver has to find the ring's unstable equilibrium, and with preset high it failed at some bands and not at others. A scan of the operating point over all 16 bands at ff showed it: at code 16 band 7 failed, and with the bias core's nodeset (`fitting.bias_nodeset`) added band 6 failed instead. Code 0, which the ring bench's sweep starts from, failed at band 4. Without the n1 nodeset and with the core's nodeset every band solved, but the ring then has no kick to start from.

## Fix

The band-step runs solve the operating point with n1 held at 0 V (`.ic v(xring.n1)=0`, ring bench testbench option `held_start`) and release it at t = 0. That is a DC problem with one stable solution, and it solved at every band at tt_0v70_25c, ss_0v665_125c and ff_0v735_m40c at code 16. The ring is running within a few ns, and each run's first 244 ns are its settle, so the start does not reach a count window. The ring bench keeps its nodeset start, which solved in every sweep it has run.

The held start alone was not enough once the bias changed. In a copy with a 530 kOhm and 1 pF filter on vcell (the failing case of R4-7, run to check that the bench sees it), the default solver missed bands 8, 9 and 13 at ff even with n1 held. With `.option klu` as well every band solved, in the design at all three corners and in the copy at ff, so the band-step decks take both.

## Runs

`make bandstep CORNER=ff_0v735_m40c` at commit ecb1bd8 failed as above after 502 CPU s. With the held start and the default solver it then passed at ff (commit 886baa6, worst difference 0.001 count, 2082 CPU s). The scans were 16 operating points a corner, outside the bench.

## Not covered

The held start was checked for convergence at code 16 and the three corners only, with resistors x1.15 and capacitors x1.10.
