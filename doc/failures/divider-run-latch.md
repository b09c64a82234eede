# Divider miscounted after a change out of the three-cell range

## What was seen

In a tt_0v70_25c schematic run at 4 GHz of the sequence 15, 23, 16, 9, 31, 16, 15, 23, the divider counted 15, 15, 16, 9, 9, 15, 16, 16. The 23 after a 15 closed after 15 periods and the 31 after a 9 after 9, and the periods after them counted wrong as well. An event model of the four cells and divext, with the register equations of the netlists and no transistors, failed 96 of the 576 ordered pairs of moduli 8 to 31: every change from 8..15 into 20..23 or into 24..31.

## Cause

There were two causes.

run came straight from the register that samples ext on the rise of mo2, and co3 is high at that moment whenever the coming word sets p2. A rising run then opened the clock gate in the middle of a co3 pulse and clocked the fourth cell one co3 period early. The comment in divext claimed that co3 was low then in both modes.

The stopped fourth cell had read p3 at the end of the last four-cell period, where the coming word was a three-cell word with p3 low. A modulus of 24 or more right after one below 16 therefore lacked its extra eight periods. The old comment stated this limit, and the old fixed sequence (14 to 17 only) never reached it.

## Fix

The mo2 register now drives arm, and a latch that is open only while co3 is low passes arm on as run. run therefore rises or falls only between co3 pulses, and the clock gate never cuts or starts a pulse. While arm is low, divext drives the fourth cell's toggle state to the inverse of p3, so the stopped cell holds the swallow decision of the coming word when it is released. The toggle state is brought out of div23 as the port qb for this.

With the latch alone the event model still failed the 64 changes into 24..31. With the latch and the preset it counted all 576 pairs right, and 3000 random moduli, at register delays from 0.1 to 0.5 input periods. The same 12-period transistor run then counted every period right.

## Runs

- the divider bench's deck at tt_0v70_25c, 4 GHz and a 5 ps step, driven with the sequence above from a script outside the project, before the fix and after it (with 8, 24, 15, 31 added)
- the event model, also outside the project, over all ordered pairs of 8 to 31 and 3000 random moduli
- `python3 benches/divider.py --corner tt_0v70_25c`, `--corner ss_0v665_125c` and `--corner ff_0v735_m40c` with the fixed sequence of the bench (every modulus from 8 to 31 after one of 8..15 and after one of 16..31) at 4 GHz and a short sequence at 1.2 times the ring's top frequency

## Not covered

The bench sets each word 1.5 input periods after fb. A word that arrives after cell 3 reads p2, about four input periods into a period of 8, is not covered here or by any other design of the chain. The crossings of the specification's ranges and the doubled wire load were not run for the divider.
