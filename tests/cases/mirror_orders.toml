# ============================================================================
# mirror_orders.toml   Unit counts and row orders of the current mirrors
# ============================================================================
# Read by mamris/checks/fingers.py only.  The layout generator and the
# parameter classes never read this file, and each pattern is written out
# here rather than computed.  In a pattern 1 is an IN unit, 2 an OUT unit
# and D a dummy.  The check also accepts each row read backwards.
#
# The 1:4 and 2:5 rows put the IN centroid on the OUT centroid.  With one
# unit a side, the 1:1 rows cannot share a centroid on one row, and their
# IN unit sits one unit pitch from the OUT unit.

# cell        polarity, IN units, OUT units, row order
mirror_n11 = { polarity = "n", units_in = 1, units_out = 1, pattern = "D12D" }
mirror_n14 = { polarity = "n", units_in = 1, units_out = 4, pattern = "D22122D" }
mirror_n25 = { polarity = "n", units_in = 2, units_out = 5, pattern = "D2122212D" }
mirror_p11 = { polarity = "p", units_in = 1, units_out = 1, pattern = "D12D" }
mirror_p14 = { polarity = "p", units_in = 1, units_out = 4, pattern = "D22122D" }
mirror_p25 = { polarity = "p", units_in = 2, units_out = 5, pattern = "D2122212D" }
