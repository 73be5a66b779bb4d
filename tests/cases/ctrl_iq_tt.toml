# ============================================================================
# ctrl_iq_tt.toml   ctrl bench supply current at tt and 1.4 V
# ============================================================================

# The figures come from one run at commit 26eecc5 of the command below.
# iq_ctrl_na is the row iq_ctrl of its spec/values.csv.  vdd_a and b_a are
# the means of the VDD source and B ammeter currents over the measured
# cycle, in A, from the meas lines of its run.log.  The SHA-256 sums are
# those of the run's deck, netlists and records, and a test fails once any
# of them changes, so the run must then be taken again.

command = "signoff sim signoff/pzrect.toml ctrl --corner tt --at vdd=1.4 --schematic"
commit  = "26eecc5a2256b2839bc2aa45a33e97f32c715b8c"
where   = "tt temp=27 vdd=1.4"

iq_ctrl_na = 14.3739103
vdd_a      = -1.370667e-08
b_a        = 6.672403e-10

[sha256]
"benches/ctrl.sp"                  = "78d2d47327f5d29f30cec01514bea6e3215f78e0065ef64216e99f3eb6627fff"
"build/blocks/pzctrl.spice"        = "53f48659f7cc9acbf6d1c282a39c3d0e036b25d5ad673a8746b98eab0d66a470"
"build/netlists/powersw_sw1.spice" = "b4e67c01fb51f9d4dc45697aa0f9df7216164ad606d533a3b1178e463ff1f89d"
"build/netlists/powersw_sw2.spice" = "f52169c95b95b74996ad88baa80c83cfdd49ef944f027913ca0166bf4fb09545"
"tests/cases/gate_records.inc"     = "d2cda0202942ffb42c3cb21921cd4628c9fbbc1335dfa41f2cc4a3815e54b1ad"
