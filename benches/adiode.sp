MAMRIS adiode bench: turn-off voltage of the active diodes
* ============================================================================
* adiode.sp   Turn-off voltages of D1 and D2, B swept slowly
* ============================================================================

* B is swept in DC, which is the limit of a slow sweep, and the sweeps are
* written to the run folder for benches/adiode_post.py, which prints the
* turn-off voltages and the pairs' drain voltages there.  Each sweep runs
* from conduction to off: VB - VSS rises for D2 and VRECT - VB rises for D1.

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
* D1 swept: B from above VRECT to below it
* ----------------------------------------------------------------------------
* Vu_hi sets VRECT - VB.  IBIAS is fed from D1's own VDD.
Vdd_hi    vdd_hi  0       {vdd}
Vr_hi     r_hi    0       {vdd}
Ib_hi     vdd_hi  ib_hi   {ibias}
Vu_hi     r_hi    b_hi    0
Xhi       b_hi r_hi vdd_hi 0 ib_hi g1_hi nw_hi adiode_hi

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

dc Vu_hi $&vstart $&vstop $&vstep
let i_hi  = i(vu_hi)
let vd1_hi = v(xhi.g)
let vd2_hi = v(xhi.x)
wrdata adiode_hi.dat i_hi vd1_hi vd2_hi
.endc

.end
