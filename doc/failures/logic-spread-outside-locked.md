# Spread ran on through a new calibration (R4-2)

## What was seen

With spread running in LOCKED, a clear of enable for four cycles or a loss with auto-restart sent the sequencer through PRESET, SEARCH, ACQUIRE and TRIM while the triangle finished its 8000-cycle period. In the new cases 1373 (re-enable) and 1254 (auto-restart) divider cycles outside LOCKED were off 16, the last 2729 and 2480 cycles after LOCKED was left, so the band search counted a spreading divider.

## Cause

The only stop was the fall of the spread request, and the triangle stops only when it has returned to its top, so that a stop does not step the frequency.

## Fix

A halt, registered in ref_clk whenever the state is not LOCKED and synchronised into div_clk, returns the triangle to its top and holds the MASH at 16 at once. The smooth stop is kept for a fall of the request while the state stays LOCKED (spread_en cleared, or a loss without auto-restart). The triangle starts again from its top once LOCKED is reached with spread_en still set.

## Runs

`python3 benches/logic.py`: `spread_through_reenable` and `spread_through_auto_restart` failed on the unrepaired logic and passed after the fix, with every divider cycle at 16 from leaving LOCKED to the new LOCKED (2723 and 2475 cycles) and spread running again afterwards. `tests/test_logic_mash.py` checks the halt on the triangle and on a triangle driving a MASH (checks "triangle halt" and "chain halt").

## Not covered

The halt crosses a register and a two-stage synchroniser, so up to about four divider cycles after LOCKED is left can still take a spread modulus; the cases allow six. These fall in PRESET, with the loop open, before any count is taken.
