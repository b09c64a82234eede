# Keeper contention in the mod and ext registers

## What was seen

After the keepers were added, the mod register of every cell stuck with mo high, and fb stopped toggling. Once that was mended, the ext register in divext could still set run low but never high again. 36 of 44 periods were miscounted, most of them a 16 or 17 after a 14 or 15 that counted 8 or 9.

## Cause

The evaluate stack and the output stage of both registers used single-fin devices. A stack of two single-fin devices could not pull the precharged node far enough against the 40 nm keeper, and the register kept its old value.

## Fix

The evaluate stacks and output stages of both registers now use two fins. The mo driver also uses two fins because it clocks the ext register as well.

## Runs

The miscounts came from the tt_0v70_25c schematic run of the fixed sequence. The rerun of the fixed sequence at tt_0v70_25c after the fix counted all 44 periods right. The note does not record the command of these runs.

## Not covered

The note does not record runs at other corners.
