# ============================================================================
# ctrl_iq_tt.toml   ctrl bench supply current at tt and 1.4 V
# ============================================================================

# The figures come from one run at commit cd123fd of the command below,
# which took 537.5 s of CPU for its two runs.  iq_ctrl_na is the row
# iq_ctrl of its spec/values.csv.  vdd_a and b_a are the means of the VDD
# source and B ammeter currents over the measured cycle, in A, from the
# meas lines of its run.log.  The run must be taken again when
# benches/ctrl.sp or pzctrl changes.

command = "signoff sim signoff/pzrect.toml ctrl --corner tt --at vdd=1.4 --schematic"
commit  = "cd123fde8feead049efc205f36484e5168477142"
where   = "tt temp=27 vdd=1.4"

iq_ctrl_na = 14.9460191
vdd_a      = -1.434047e-08
b_a        = 6.055491e-10
