# Bias core moves with the supply

## What was seen

With the replicas held at the rail, the rail current held at 0.37 V still rose by 1.2 % for 35 mV of supply at tt_0v70_25c (2.795, 2.829 and 2.858 mA at 0.665, 0.70 and 0.735 V), and the core's output m moved by 0.73 to 0.79 mV for 35 mV.

## Cause

With the two PMOS mirrors of the core (Nref4p, Nref5p) replaced by ideal current-controlled sources, m moved by under 0.01 mV for 35 mV, so the output conductance of those PMOS, whose drains sit at ground-referenced nodes while the diode Nref3p's does not, sets the drift. Removing the start-up devices or the gate current of the models changed nothing.

## Attempts

- Nref3p, Nref4p and Nref5p at 240 nm and 24 fins, and at 1 um and 100 fins: m moved 0.73 mV, as at 80 nm.
- Each of the three as a series pair of 16 and 8 fins: 0.58 mV.
- A PMOS cascode under Nref5p with its gate two diode drops below VDD: 0.81 mV, because its gate followed the supply only in part.

## Not covered

None of these was kept. The core's share of the supply drift (about 27 MHz for 35 mV at typical) stays in the ring bench's drift_supply_mhz, beside the proportional path's share (about 26 MHz at typical and 59 MHz at the fast corner, from prop resting at VDD/2), which the rebuilt proportional path removes.
