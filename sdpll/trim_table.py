"""Bandwidth trim table"""

# The band that the search settles on tracks the ring's speed, so the table is indexed by
# band and carries the corner dependence of the loop gains. A code's multiplier is
# (8 + code) / 16, for cp1 and cp2 alike.
#
# The codes at the three corners' locked bands were chosen by sdpll.model.centred_trims from
# the model that the model bench fitted at each corner, in the runs recorded in doc/records.
# For each cp1 code it takes the cp2 code whose mean Ki over the settled positions puts wz
# nearest wc / 10, and it keeps the pair whose closed-loop bandwidth at that Ki lies nearest
# 3 MHz. The model's gains at trim 8 were:
#
# | corner        | band | Kprop GHz/V | Icp1 R V | wc / 2 pi MHz | Ki over the cell, s^-2 | codes  |
# |---------------|------|-------------|----------|---------------|------------------------|--------|
# | ff_0v735_m40c | 1    | 3.24        | 0.171    | 5.52          | 2.3e13 to 2.2e14       | (0, 0) |
# | tt_0v70_25c   | 5    | 1.49        | 0.172    | 2.56          | 1.2e13 to 1.1e14       | (8, 0) |
# | ss_0v665_125c | 11   | 0.53        | 0.176    | 0.94          | 5.7e12 to 4.1e13       | (15, 0)|
#
# Bands between two of these take the cp1 code interpolated linearly in band and rounded,
# and bands beyond them take the code of the nearest one. Every cp2 code is 0, because Ki
# lies above wc^2 / 10 at the bottom of the trim at all three corners.

TRIM_TABLE = {
    0: (0, 0), 1: (0, 0), 2: (2, 0), 3: (4, 0),
    4: (6, 0), 5: (8, 0), 6: (9, 0), 7: (10, 0),
    8: (12, 0), 9: (13, 0), 10: (14, 0), 11: (15, 0),
    12: (15, 0), 13: (15, 0), 14: (15, 0), 15: (15, 0),
}
