# ============================================================================
# pair_ratios.toml   Finger ratios chosen for the rectifier's pairs
# ============================================================================
# Read by mamris/checks/fingers.py only.  The layout generator and the
# parameter classes never read this file.

# cell        polarity, fingers of side A (S1, D1) and side B (S2, D2)
pair_n43      = { polarity = "n", fingers_a = 4, fingers_b = 3 }
pair_n21      = { polarity = "n", fingers_a = 2, fingers_b = 1 }
pair_p43      = { polarity = "p", fingers_a = 4, fingers_b = 3 }
pair_p21_long = { polarity = "p", fingers_a = 2, fingers_b = 1 }
pair_n64      = { polarity = "n", fingers_a = 6, fingers_b = 4 }
