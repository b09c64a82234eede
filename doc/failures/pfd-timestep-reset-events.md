# PFD time-step failures after reset events

## What was seen

With a maximum step of 20 to 40 ps (trap or gear), ngspice stopped with "Timestep too small" about 33 ps after every PFD reset event. In the reproduction deck (refbuf-driven ref and fb, en rising at 2 ns, `tran 1n 10n 0 40p`) the dynamic PFD stopped at 2.033 ns. A 1 to 2 ps maximum step passed.

## Cause

The failure does not come from the PFD topology. The PFD was rebuilt as a static design, and it stops at the same 2.033 ns in the same deck at every corner and temperature. A chain of eight kit inverters driven from en stops the same way, while one or two inverters pass. The step is lost in the middle of a switching cascade. The node that ngspice names (en, xb.mid) is only the first node of the matrix, so it does not point to the fault.

The ngspice default charge tolerance (chgtol, 1e-14 C) is far above the charge on any node in these blocks (0.1 fC on a 0.15 fF wire). Local truncation error therefore never limits the step, and the step doubles through a switching edge until Newton fails. After that failure no smaller step converges. Tightening reltol, vntol or abstol, raising itl4, using gear or backward Euler, or turning off the gate tunnelling and GIDL models did not help.

## Fix

You must set `.option chgtol=1e-18` in any deck that runs kit logic at a maximum step above a few ps, so that truncation error controls the step on femtofarad nodes. The PFD was also rebuilt as a static CMOS design with no dynamic node and no keeper, as described below, but that change alone does not remove the failure.

Each input has an arming latch, which is set while its input is low and cleared by reset. It also has an output latch, which is set by the input edge while armed and cleared by reset. Reset is asserted when both outputs are set, or while en is low, through one gate and an slvt inverter pair that sets the overlap. Every series node that can sit between two off devices has a minimum device that ties it to a rail, so the operating point at -40 C does not depend on leakage. The PFD has 61 transistors, against 50 before.

## Runs

Reproduction deck (no pump loads), trap, maximum step 40 ps, tt_0v70_25c, ss_0v665_125c and ff_0v735_m40c, each at -40, 25 and 125 C:

| PFD | default options | chgtol=1e-18 |
|---|---|---|
| dynamic (before) | 0 of 9 pass | 9 of 9 pass |
| static (now) | 0 of 9 pass | 9 of 9 pass |

In the same deck with default options and a 2 ps maximum step, the static PFD passes 8 of 9 and stops at 8.04 ns at tt_0v70_25c, -40 C. The dynamic PFD passed the three tt_0v70_25c cases at 2 ps.

A stress run drives the PFD through two refbufs, loaded with cp1, cp2 and 1 fF wires, with 40 reference cycles whose offset steps from -200 to +200 ps. It passes with trap, a 40 ps maximum step and chgtol=1e-18 for both PFDs at tt_0v70_25c (25 C), ss_0v665_125c (125 C) and ff_0v735_m40c (-40 C). The static PFD took 47 to 58 s of CPU for each 161 ns run.

Pulse widths from the schematic (transistor) run use the same loads, a 1 ps maximum step and default options. The overlap is the up and dnb width at zero offset, measured at VDD/2.

| corner | PFD | up at 100 ps lead (ps) | dnb at 100 ps lag (ps) | overlap, up / dnb (ps) | peak of up in overlap (mV) |
|---|---|---|---|---|---|
| tt_0v70_25c, 25 C | dynamic | 136.8 | 135.1 | 35.9 / 37.1 | 649 |
| tt_0v70_25c, 25 C | static | 136.0 | 137.3 | 37.4 / 38.5 | 698 |
| ss_0v665_125c, 125 C | dynamic | 148.4 | 146.9 | 46.6 / 49.3 | 593 |
| ss_0v665_125c, 125 C | static | 148.3 | 149.9 | 50.2 / 51.8 | 657 |
| ff_0v735_m40c, -40 C | dynamic | 129.4 | 127.5 | 29.0 / 29.2 | 701 |
| ff_0v735_m40c, -40 C | static | 128.0 | 129.1 | 29.2 / 30.0 | 734 |

The static PFD drives up to within 8 mV of VDD in the overlap at every corner, while the dynamic one stopped 51 to 72 mV short at tt and ss. up and upb are aligned within 4.5 ps at tt and 6.1 ps at ss. dn and dnb are aligned within 7.1 ps at tt and 11.3 ps at ss. Note that dn and upb drive no pump input.

## Not covered

The note does not record a run at any charge tolerance between the default and 1e-18.
