# ============================================================================
# pair_ratios.toml   Finger ratios and row orders of the rectifier's pairs
# ============================================================================
# Read by mamris/checks/fingers.py only.  The layout generator and the
# parameter classes never read this file, and each pattern is written out
# here rather than computed.

# cell        polarity, fingers of side 1 (S1, D1) and side 2 (S2, D2), row order
pair_n43      = { polarity = "n", fingers_1 = 4, fingers_2 = 3, pattern = "D1212121D" }
pair_n21      = { polarity = "n", fingers_1 = 2, fingers_2 = 1, pattern = "D121D" }
pair_p43      = { polarity = "p", fingers_1 = 4, fingers_2 = 3, pattern = "D1212121D" }
pair_p21_long = { polarity = "p", fingers_1 = 2, fingers_2 = 1, pattern = "D121D" }
pair_n64      = { polarity = "n", fingers_1 = 6, fingers_2 = 4, pattern = "D1212112121D" }

# pairs of the active diodes, as make sizing chose them
pair_d2       = { polarity = "n", fingers_1 = 8, fingers_2 = 6, pattern = "D12121211212121D" }
pair_d1       = { polarity = "p", fingers_1 = 6, fingers_2 = 4, pattern = "D1212112121D" }
