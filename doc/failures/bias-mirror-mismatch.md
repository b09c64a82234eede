# Single-device mirrors moved the rail and pump currents by 12 to 19 % per sigma

## What was seen

The specification's mismatch is a 12 mV threshold offset a device, whatever its size. With +12 mV on one device at a time (band 11, rail held at 0.40 V, tt), the rail current moved by -20 % for Nref3p, +18 % for Nref5p, -16 % for Nref6, +17 % for Nvbsink and -11 % for Nvbsource, and Icp1 by +18 % for Nicp1. Summed as independent offsets over every device of the bias, one sigma moved the rail current by 38.8 % and Icp1 by 36.8 %.

## Cause

Every copy went through single instances at a gm/I of 13 to 19 per volt, so 12 mV became 16 to 23 % of current. Repeated units alone cannot cure this at that gm/I. Two units of N instances match to 18 % times the square root of 2/N, so 2 % needs about 160 units a side, and the headroom at ss_0v665_125c does not allow a lower gm/I. The PMOS mirror of the core (Nref3p into Nref5p) had no room for degeneration either, because Nref3p was a diode stacked on the follower Nref2 and on a.

## Fix

- The core drives Rref through PMOS pass units on a gate line g, with an inverter from b closing the loop. A pass device is not a diode, so its gate voltage does not stack, and every PMOS on g gets a 0.15 V source resistor. That cuts 12 mV to about 5 % a unit.
- Nref6 and every NMOS copy of mf (the replica sinks and tails, the cell replica's band bits, Nicp1 and Nicp2) sit on 0.1 V source resistors at 2.5 uA a fin, about 7 % a unit. Each sink keeps 0.2 V or more.
- The copies are repeated unit instances: eight pass units, eight m-line sources, eight Nref6 units, four units each for Nicp1 and Nicp2, 16 replica sinks, and an 80-fin source unit for the replica (14), the base (7) and the band bits (1, 2, 4 and 8).
- The same sum over every device now gives 6.1 % for the rail current and 5.6 % for Icp1 at tt (4.9 % and 4.7 % at ss, 7.3 % and 6.2 % at ff). That misses the plan's 3 %, so the rest is kept as margin at the cover's ends (note "Band 0 above the cover at the fast models, 0.735 V and 125 C").

## Runs

- Device by device: a scratch run of the bias with the rail held and the ring's cell branches at mid-code, one `alter` of delvtrand a device, at band 11.
- With the seeds: the ring bench's eight seeds with 12 mV on every transistor of the bias and the ring (see the README's mismatch table).

## Not covered

Getting to 3 % would take about four times the units of every group, roughly 400 more devices, which the ring and loop benches' CPU cannot carry. The band step under mismatch is also not a row. At the binary change from band 7 to band 8, seven units hand over to eight, so one sigma of the units moves that step by about 40 % of its size, and the nominal overlap of about 0.5 shrinks with it.
