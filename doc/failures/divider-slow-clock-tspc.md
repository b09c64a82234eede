# Divider cells lost their state on slow clocks

The first TSPC cells never raised mo, and the third and fourth cells dropped co as their clock fell. In the tt_0v70_25c schematic run of the divider at a fixed modulus of 17, fb counted 15 VCO periods instead of 17.

The first stage had its clocked PMOS next to VDD. While ci was high, a change on a NAND input shared charge from the pull-up stack onto the stage output and lifted it to about 0.25 V. Over the 1 ns high phase of the fourth cell clock the half-open evaluate device then drained the precharged node, and the output stage flipped.

The clocked PMOS now sits next to the stage output, so the pull-up stack is cut off from it while ci is high. A weak keeper gated by the register output holds the precharged node, and a weak feedback inverter holds each register output while the clock is stopped. After this fix and the one in the note on keeper contention, the tt_0v70_25c runs at fixed words counted 14, 15, 16 and 17 as programmed.
