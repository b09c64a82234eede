# Edge noise kicks on refbuf and the PFD

## What was seen

The timing noise of refbuf and the PFD is estimated from charge kicks in one transient of refbuf, the PFD, cp1 and cp2, with the device noise taken from `.noise` at points along the edge. The first versions of the kick run failed in four ways.

- A kick of a millionth of the working charge moved the up or dnb crossing by up to 64 fs, at tt_0v70_25c with reltol 1e-3. A working kick moves it by tens to hundreds of femtoseconds, so the error reached 20 % on some samples (refbuf's mid node at 2 ps read 1.1e4 s/C with a negative kick against 1.5e4 s/C with kicks of either sign after the error was removed).
- With only the nodes that switch on the edge kicked (mid, ref, the set stack, the reset foot, latch_b, latch and the output), the arm_ref_b pull-down took 22 % of the reference path's variance. Kicked as well, arm_ref_b follows the reset foot and that device fell to 1 %. arm_ref, hold_ref and their feedback twins carry up to 2e4 s/C, and their devices had been left out.
- Kick windows that began 8 ps before each node started to move missed most of latch_b's sensitivity. latch_b is held by two series PMOS devices of one fin, so a kick long before its fall still moves the output, and it read 3e4 s/C at the first kick.
- Linear interpolation between kicks some 10 ps apart gave 10 to 15 % less variance than kicks 2 ps apart.

## Cause

ngspice cuts its step and drops to first order at every corner of a kick's PWL source. The step sequence through the edge then differs from that of an unkicked edge, and the truncation error of the edge time differs by tens of femtoseconds. This error depends on the kick times of both paths on the edge, and hardly on the node or the charge. Unkicked edges agree to a few femtoseconds because their step sequences are the same.

A device noise current moves the edge by the difference of the sensitivities of its drain and source. A node left unkicked counts as zero, which is wrong wherever it sits next to a kicked node through an on device.

## Fix

- Every node of a path is kicked at the same five times, from 10 ps before the middle of the source edge to 1 ps before the output crossing. The j-th time of the reference path shares its edges with the j-th time of the feedback path, so every edge of index j carries kicks at the same instants. An empty kick at each index measures the step error, which is subtracted from every sample there. Empty kicks at one index agree within 1 to 11 fs.
- arm_ref, arm_ref_b, hold_ref and their feedback twins are kicked. latch_ref is not, because its sensitivity stayed under 2e3 s/C.
- The sensitivity between kicks is a monotone cubic (PCHIP), which came within 10 % of the dense run's variance in either direction when the dense kicks were thinned to five a node.
- Edge crossings are taken from a cubic through four points, since a straight line put them up to 8 fs early.
- The first two edges after en rises are not used. The first was 1 ps late and the second 5 fs late.

A tighter reltol also removes the step error (3 fs at 1e-4) but took 2.6 times the CPU of the kick run.

## Runs

Every run is at tt_0v70_25c unless stated.

| run | kicks | reference sigma | feedback sigma | CPU |
|---|---|---|---|---|
| dense: 10 and 8 nodes, 29 and 24 times from -80 ps, 2 ps apart near the edge, no step error removed | 488 | 190.9 fs | 164.3 fs | 271 s |
| `python3 benches/edge_noise.py --corner tt_0v70_25c` | 104 | 190.2 fs | 159.0 fs | 54.4 s |
| as above with no reference samples | 94 | | 159.3 fs | 46.5 s |
| as above at ss_0v665_125c | 104 | 313.1 fs | 266.4 fs | 49.5 s |
| as above at ff_0v735_m40c | 104 | 112.3 fs | 101.8 fs | 54.4 s |

The CPU of one run varies by about 15 % on this shared host. The recorded runs of the committed code gave the same figures and took 55.0, 55.8 and 61.7 s of ngspice CPU at tt, ss and ff, and 58 to 65 s for the whole script.

The run with no reference samples shows that the reference kicks do not move dnb. A separate run kicked six (node, time) pairs at plus and minus a half, one and two times the working charge: the sensitivity changed by up to 8 % with the sign (at arm_ref) and by up to 9 % between half and twice the charge (at up).

## Not covered

The set stack nodes sit between two devices near cut-off and hold a kick for hundreds of picoseconds (3e4 s/C at -80 ps). Noise before the first kick is left out. With kicks from -80 ps it carried 2 % of the variance, and the node's kT/C bounds the rest to about 2 % more.

The estimate's own spread is about 6 % in variance, from four runs at tt_0v70_25c with other time steps, baseline spacings and solvers (reference sigma 184.2 to 190.2 fs), and the five-kick runs lie 2 to 7 % in variance under the dense run. The half-charge check reads 0.48 to 0.53 against 0.5, limited by the few femtoseconds left of the step error.
