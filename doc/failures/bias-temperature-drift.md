# Ring bias current followed temperature

## What was seen

With a constant-gm reference in the bias, the ring at band 4 and code 27 ran 614 MHz slow at -40 C and 762 MHz fast at 125 C against 25 C. That is five times the room that the storage array has from mid-code, so a part calibrated cold would run out of array when hot.

## Cause

The ring itself is not the cause. Fed from a fixed 3 mA, it moves by under 0.5 % from -40 to 125 C, because the ASAP7 models set kt1 = 0. The constant-gm current is PTAT and rose by 38 % from 25 to 125 C.

## Fix

The core was replaced by a gate-source referenced loop whose reference device runs at 2.5 uA a fin. At that density its VGS barely moves with temperature.

## Runs

The failure was shown by the ring bench at fixed band and code (tt, 0.70 V). After the fix the tt ring bench gives +4 MHz at -40 C and +19 MHz at 125 C at the operating point (band 5). The ss bench gives +98 MHz at -40 C and -108 MHz at 125 C, and the ff bench gives -65 MHz and +118 MHz, both against 25 C. The note does not record the command of these runs.

## Not covered

The density at which VGS holds still moves with process, which gives the ss and ff figures above. They are still close to the array room, and this stays open.

The change did not reduce the supply drift. It stays near 100 MHz for 35 mV, because the PMOS sources that feed the rail from VDD have only about 0.3 V across them and their current follows it.
