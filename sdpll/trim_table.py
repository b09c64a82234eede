"""Bandwidth trim table"""

# Codes (cp1, cp2) for each band; the multiplier of a code is (8 + code) / 16.
TRIM_TABLE = {band: (8, 8) for band in range(16)}
