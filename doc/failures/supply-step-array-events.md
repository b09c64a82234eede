# Supply steps in lock run the array out at the slow and fast corners

## What was seen

The model bench steps the supply by +35 mV and -35 mV with 100 ns edges in lock, from each worst settled code of the locked band, with the ring moved by the fast and settled drifts measured on the ring and bias transistors. Three of the twelve runs ended with an array event, and none lost lock (every 64-cycle window within 1 of 64, no cycle slip).

| corner | band | worst settled codes | settled drift, MHz (+35 mV, -35 mV) | events | least room to a[3] or a[30] | largest fb-to-ref offset |
|---|---|---|---|---|---|---|
| tt_0v70_25c | 5 | 7.46, 24.38 | +59.5 and -63.3 at 7.46, +60.0 and -63.5 at 24.38 | 0 | 0.08 cells | 486 ps |
| ss_0v665_125c | 10 | 8.58, 21.90 | +58.6 and -75.2 at 8.58, +60.8 and -79.5 at 21.90 | 1 (-35 mV from 21.90, to code 30.10) | -0.24 cells | 692 ps |
| ff_0v735_m40c | 1 | 5.13, 26.72 | +88.4 and -81.9 at 5.13, +84.3 and -83.5 at 26.72 | 2 (+35 mV from 5.13, array empty; -35 mV from 26.72, array full) | array at its end | 1218 ps |

At ss the event comes from the step to 0.630 V, and at ff one event from the step to 0.770 V, both outside the 0.665 to 0.735 V range, while the other at ff comes from the step to 0.700 V.

## Cause

Each settled drift has two parts. The fast part (33 to 36 MHz at tt, 32 to 40 MHz at ss and 63 to 73 MHz at ff) is mostly prop, which rests at VDD/2 on cp1's divider and moves the ring through Kprop (1.6 GHz/V at tt, 3.2 GHz/V at ff). The slow part (16 to 40 MHz) is the core's output m, which moves by about 0.7 mV for 35 mV and reaches the rail through the filter with a time constant of 49 to 81 us. From the worst settled codes the array has 4.6 and 5.5 cells to a[3] and a[30] at tt, 5.7 and 8.0 at ss and 2.2 and 3.2 at ff, so the settled drift fills it at tt and overruns it at ss and ff. The largest offsets come from the fast part, which the proportional path must hold alone until the array has moved.

## Fix

None in this change. The bias is as built in commit 129e39a, prop's supply dependence belongs to a later change, and the core's own supply sensitivity is not addressed.

## Runs

`python3 benches/model.py --corner CORNER --workers 1` at the three corners, with the model bench's code as in commit 10c6a28. At ff the bench then stopped in its edge-noise estimate (note "Edge noise kicks on the reference path not small at the fast corner"), so the ff figures come from its log.

## Not covered

The supply steps run from the corner's own supply, so at ss and ff one step of each pair leaves the supply range. The runs take the fast part as settled 8 ns after a step of 100 ps and the slow part's shape from the bias alone with its rail held. The temperature, the spread and a step while the array hands over are not combined with the supply step.
