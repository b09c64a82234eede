# Keeper contention in the mod and ext registers

After the keepers were added, the mod register of every cell stuck with mo high, so fb stopped toggling. Once that was mended, the ext register in divext could still set run low but never high again. In the tt_0v70_25c schematic run of the fixed sequence, 36 of 44 periods were miscounted, most of them a 16 or 17 after a 14 or 15 that counted 8 or 9.

The evaluate stack and the output stage of both registers used single-fin devices. A stack of two single-fin devices could not pull the precharged node far enough against the 40 nm keeper, so the register kept its old value.

The evaluate stacks and output stages of both registers now use two fins, and the mo driver uses two fins because it also clocks the ext register. The rerun of the fixed sequence at tt_0v70_25c counted all 44 periods right.
