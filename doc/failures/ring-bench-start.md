# Ring bench operating point and start-up tail

## What was seen

At ff_0v735_m40c the first band run stopped before the transient because the operating point did not converge. With a 4 ns start, code 0 of every band read about 10 MHz high at tt, so the first cell step read low.

## Cause

The bench forced one ring node to 0 V with `.ic`. The Newton solve of a five-stage ring held off its only DC solution did not converge at -40 C.

Once the ring oscillates, the rail sits at a different mean voltage than in the operating point. The step couples into prop, which settles through Cprop and the 4 kOhm divider with a 2 ns time constant.

## Fix

The bench now gives that node as a `.nodeset` hint. The operating point then converges by gmin stepping, and the ring starts from it within 0.5 ns. The start was lengthened to 10 ns.

A start from a supply ramp was also tried and rejected, because Cprop then needs about 10 ns to charge to VDD/2 and the first codes read up to 1.5 % low at ff.

## Runs

The operating-point failure came from the first band run of the ring bench at ff_0v735_m40c. With the 10 ns start, the tail is under 1 MHz (tt, band 5, supply-step run). The note does not record the command of these runs.

## Not covered

The note does not record the start-up tail at corners other than tt.
