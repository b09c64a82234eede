# Replica tails starved at the lowest rail, and a false settled point

## What was seen

At the lowest running rails of the cover (band 0, 0.310 to 0.319 V over the corners), both replica amplifiers' input pairs leave their degenerated tails 36 to 54 mV, so the tails carry only 0.65 to 0.68 of their mirror's copy (ff_0v735_m40c: 88.8 of 120 uA and 22.3 of 30 uA, read with 0 V ammeters in the tails' drains, the bias alone with its rail held at the ring's running voltage). The replicas are still held, and the phase-margin row is met there.

Attempt 1 removed the tails' source resistors and cut the tails to 20 and 5 fins for the same nominal current. The tails then carried 120.8 and 30.3 uA at ff band 0 (0.82 to 1.27 of the copy over the corners and bands), the least phase margin fell from 60.7 to 56.3 degrees (cell amplifier, ff band 0), vband and vcell moved by at most 0.1 mV, and the ring's band ends at ff moved by 0.03 %. The jitter estimate at ff read 1.241 ps against 1.249 ps. But the ring bench at ff printed preset_settle_pct = 310 at band 0: the power-up reached the right rail current, while the settled operating point it is compared with solved to a rail of 0.233 V and 0.416 mA against 0.309 V and 1.705 mA.

## Cause

The false settled point is a non-physical solution of the device model, not a second state of the circuit. At it, the base band's switch Nbaseswitch reads -32.5 mA of drain current, a gate-to-drain tunnelling current of 1.58e6 A and a negative output conductance, and the seven base source units carry no current. Started from every node of that point held by `.ic`, both the changed and the present bias return to about 1.707 mA. The same changed circuit solves to the right point when its load law is fitted on the present netlist (exponent 4.9774 against 4.9779), so which point the solver reaches depends on its path, and a tail change only nudges that path.

Attempt 2 kept degeneration and sized the tails for the lowest rail. A unit fin gated from mf reaches 0.9 of its current only at 0.18 to 0.20 V of drain voltage, against about 0.11 V left under the pair at band 0, so every tail-only change kept the band-0 current at 0.70 to 0.73 of the band-15 current. Tails strong enough for 0.85 at band 0 (278 Ohm with 36 fins and 1.11 kOhm with 9 fins reached 0.85 to 0.99) or wider input pairs moved vband and vcell at ss band 15 by 0.3 to 1.8 mV, where the band amplifier has only 27.5 dB of loop gain and a replica 11.7 mV below the rail, so the copied currents there would move.

## Fix

Neither attempt was kept. Meeting the row needs another structure, such as tails gated from a bias line of their own, or more headroom for the ss band-15 amplifier. The power-up bench's settled point is solved as before, and it reached the right point on the present netlist at every corner in the CI checks.

## Runs

Scratch runs at commit 858820e, outside signoff: the ring and model benches at ff_0v735_m40c with attempt 1; the bias alone with ammeters at tt, ss and ff, bands 0 and 15, for every candidate; `replica_loop.phase_margins` for attempt 1 and the two main candidates of attempt 2; the power-up's settled point with the load fitted on each netlist, followed by a 1 us transient from the rail forced to 0.75 of its settled value (every candidate so checked returned within 3 ns).

## Not covered

The whole power-up run was not repeated for the candidates of attempt 2, and no candidate was run through the ring's frequencies at tt and ss.
