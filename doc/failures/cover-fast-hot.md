# Band 0 above the cover at the fast models, 0.735 V and 125 C

## What was seen

With 650 fins of base source, band 0 with no cell on ran at 3.676 GHz at the fast models, 0.735 V and 125 C, above the cover's 3.6 GHz. The crossings run until then (slow and cold, fast and hot at 0.665 V) did not include that point. After the bias rebuild with the old band plan (base 640 fins in 64-fin units, a 64-fin step) it was 3.525 GHz, with only 2 % left for the mismatch spread, and band 15 with every cell on gave 4.516 GHz at ss, 2.6 % over 4.4 GHz.

## Cause

The rebuilt core holds the rail current over temperature, and at the fast models the ring at a fixed current runs about 4 % faster hot. The band plan left no room at either end for the spread that mismatch adds.

## Fix

The source unit became 80 fins. The base branch has seven units (560 fins) and each band step one unit, with 14 units in the replica. Band 0 with no cell on now runs at 3.334 GHz at that point (3.111 GHz at -40 C), and band 15 with every cell on at 4.752 GHz at ss, so each end keeps 7 to 8 % for the spread. The larger step lowers the nominal overlap of adjacent bands, which the ring bench still holds to a quarter span. A 75-fin unit with eight base units was tried first and left band 0 at 3.449 GHz at the fast hot point, too close for the spread.

## Runs

Scratch runs of the ring bench's deck at band 0 code 0 and band 15 code 32 at each corner and at the fast models, 0.735 V and 125 C. The recorded crossing runs of the ring bench are listed in the README (Range crossings).

## Not covered

The top band at ff now reaches 7.17 GHz with every cell on, under the 7.57 GHz that the divider was built for.
