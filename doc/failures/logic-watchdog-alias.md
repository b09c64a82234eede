# Reference watchdog fired in steady lock

## What was seen

In the first run of the logic bench, five cases lost lock a few hundred reference cycles after LOCKED with the reference running, and the auto_restart case did not lock again within its limit. STATUS showed lost set and no window miss, and the watchdog's lost flag had been set in the div_clk domain.

## Cause

The ref_clk toggle that the watchdog samples was launched on the rising edge of ref_clk. In lock, div_clk rises with ref_clk, so div_clk sampled the toggle right at its own transition. The loop plant placed the div_clk edge a picosecond before, at or after the reference edge from cycle to cycle, so the sample took the value of either the previous or the present cycle. A toggle of period two sampled that way can read the same value for many cycles in a row, and eight such cycles fire the watchdog. On silicon the same can happen when the fb-to-ref offset and its jitter span the toggle's clock-to-output delay.

## Fix

The toggle is launched on the falling edge of ref_clk, half a reference period away from the div_clk edges that sample it in lock.

## Runs

`python3 benches/logic.py` showed the failures (cold_start_typical, cold_start_slow, cold_start_fast, midway and spread_on_off lost lock and auto_restart found no lock, `failures = 6`), and a probe of the watchdog's toggle synchroniser showed it holding for eight div_clk cycles. The same command after the fix gave `failures = 0`.

## Not covered

The bench's plant has no clock jitter beyond the picosecond rounding of its edges, and the duty cycle of ref_clk is taken as 50 %. A reference whose duty cycle approaches 0 or 100 % would bring the toggle's transition back toward the sampling edge.
