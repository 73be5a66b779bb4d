MAMRIS adiode bench: turn-off voltage of the active diodes
* ============================================================================
* adiode.sp   Turn-off voltage of D2, B swept slowly
* ============================================================================

* B is swept in DC, which is the limit of a slow sweep, and the sweep is
* written to the run folder for benches/adiode_post.py, which prints the
* turn-off voltage and the pair's drain voltages there.  D1 takes the same
* form once adiode_hi exists.

* ----------------------------------------------------------------------------
* Bias and sweep
* ----------------------------------------------------------------------------
.param ibias=20n
.param vstart=-20m vstop=10m vstep=0.05m
.csparam vstart={vstart}
.csparam vstop={vstop}
.csparam vstep={vstep}

* ----------------------------------------------------------------------------
* D2 swept: B from below VSS to above it
* ----------------------------------------------------------------------------
Vdd_lo    vdd_lo  0       {vdd}
Ib_lo     ib_lo   0       {ibias}
Vb_lo     b_lo    0       0
Xlo       b_lo 0 vdd_lo ib_lo g2_lo adiode_lo

* ----------------------------------------------------------------------------
* Analyses and figures
* ----------------------------------------------------------------------------
* The default abstol of 1 pA is 1 % of the 100 nA turn-off current, so the
* tolerances are tightened.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
dc Vb_lo $&vstart $&vstop $&vstep
let i_lo  = i(vb_lo)
let vd1_lo = v(xlo.g)
let vd2_lo = v(xlo.x)
wrdata adiode_lo.dat i_lo vd1_lo vd2_lo
.endc

.end
