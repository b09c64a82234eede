# Model cell sweep: preset left on

## What was seen

The first cell sweep at tt_0v70_25c gave a static current of about 60 uA into b at 0.1 V, where the bleed should give about 8 nA toward ground.

## Cause

The bench tied the cell's phi input to VDD, taking it as an active-low preset. phi is active high: its inverter turns the preset PMOS on when phi is high, and the array ties phi to ground in cells that are not preset.

## Fix

phi and plo are both tied to ground in the model's cell and pulse decks, as the array does after preset. The static current is then -7.4 nA at 0.1 V and +7.5 nA at 0.6 V at typical.

## Runs

The cell sweep of `benches/model.py` at tt_0v70_25c, before and after the change.

## Not covered

Preset itself is not modelled, since the model starts from given b voltages.
