# Divider cells lost their state on slow clocks

## What was seen

The first TSPC cells never raised mo, and the third and fourth cells dropped co as their clock fell. At a fixed modulus of 17, fb counted 15 VCO periods instead of 17.

## Cause

The first stage had its clocked PMOS next to VDD. While ci was high, a change on a NAND input shared charge from the pull-up stack onto the stage output and lifted it to about 0.25 V. Over the 1 ns high phase of the fourth cell clock, the half-open evaluate device then drained the precharged node, and the output stage flipped.

## Fix

The clocked PMOS now sits next to the stage output, which cuts the pull-up stack off from the output while ci is high. A weak keeper gated by the register output holds the precharged node, and a weak feedback inverter holds each register output while the clock is stopped.

## Runs

The miscount came from the tt_0v70_25c schematic run of the divider at a fixed modulus of 17. After this fix and the one in the note "Keeper contention in the mod and ext registers", the tt_0v70_25c runs at fixed words counted 14, 15, 16 and 17 as programmed. The note does not record the command of these runs.

## Not covered

The note does not record runs at other corners.
