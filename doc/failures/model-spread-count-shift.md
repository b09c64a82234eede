# Model spread profile: counts one cycle off their edges

## What was seen

The first spread run at tt_0v70_25c gave a profile error of 10.2 %, with the 1 us averages scattered by whole steps of 1 MHz about a clean triangle.

## Cause

The record keeps, for each fb edge, the modulus that counts from that edge to the next. The profile paired each count with the period before its edge, so every average gained or lost the MASH's edge-to-edge swing of one to three counts.

## Fix

Each count is paired with the period that follows its edge. A test shifts the counts of a known sequence by one cycle and requires the average to read off. The profile error at tt then fell to 0.53 % with 1 us block averages, and to 1.3 % with the sliding 1 us average that the bench now uses.

## Runs

The spread run of `benches/model.py` from the fit recorded at tt_0v70_25c, before and after the change.

## Not covered

Only the triangle from 16.00 down to 15.92 was run.
