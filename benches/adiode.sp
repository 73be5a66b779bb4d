MAMRIS adiode bench: turn-off voltage of the active diodes
* ============================================================================
* adiode.sp   Turn-off voltages of D1 and D2, B swept slowly
* ============================================================================

* B is swept in DC, which is the limit of a slow sweep.  Each sweep runs from
* 30 mV of forward drop through zero to 40 mV of reverse drop, so that an
* inverted offset (UT ln 1.5 is 13.9 mV at 125 C) turns off inside it.  The
* records hold the B pin current, positive forward, and the pin voltage
* across the diode (VSS - VB for D2, VB - VRECT for D1) for
* benches/adiode_post.py.  The pin current includes the narrow input branch
* of the pair, about IBIAS / 3, next to the pass current.

* ----------------------------------------------------------------------------
* Bias and sweep
* ----------------------------------------------------------------------------
.param ibias=20n
.param vstart=-30m vstop=40m vstep=0.05m
.csparam vstart={vstart}
.csparam vstop={vstop}
.csparam vstep={vstep}

* ----------------------------------------------------------------------------
* D2 swept: B from below VSS to above it
* ----------------------------------------------------------------------------
Vdd_lo    vdd_lo  0       {vdd}
Ib_lo     ib_lo   0       {ibias}
Vb_lo     b_lo    0       0
Xlo       b_lo 0 vdd_lo ib_lo g2_lo b_lo adiode_lo

* ----------------------------------------------------------------------------
* D1 swept: B from above VRECT to below it
* ----------------------------------------------------------------------------
* Vu_hi sets VRECT - VB.  IBIAS is fed from D1's own VDD.
Vdd_hi    vdd_hi  0       {vdd}
Vr_hi     r_hi    0       {vdd}
Ib_hi     vdd_hi  ib_hi   {ibias}
Vu_hi     r_hi    b_hi    0
Xhi       b_hi r_hi vdd_hi 0 ib_hi g1_hi nw_hi b_hi adiode_hi

* ----------------------------------------------------------------------------
* Analyses and records
* ----------------------------------------------------------------------------
* The default tolerances are kept.  With vntol at 1 nV, Newton did not
* follow the output stage across its flip within one sweep step, and ngspice
* fell back to a transient operating point that left G of D2 unsettled.
* The replica stacks of an idle diode float, and the operating point fell
* back to ngspice's transient method at some corners and samples without a
* shunt on every node.  1 TOhm draws at most 1.4 pA.
.options rshunt=1e12

.control
set num_threads=1
dc Vb_lo $&vstart $&vstop $&vstep
let i_lo   = i(vb_lo)
let pin_lo = -v(b_lo)
let vd1_lo = v(xlo.g)
let vd2_lo = v(xlo.x)
wrdata adiode_lo.dat i_lo pin_lo vd1_lo vd2_lo

dc Vu_hi $&vstart $&vstop $&vstep
let i_hi   = i(vu_hi)
let pin_hi = v(b_hi) - v(r_hi)
let vd1_hi = v(xhi.g)
let vd2_hi = v(xhi.x)
wrdata adiode_hi.dat i_hi pin_hi vd1_hi vd2_hi
.endc

.end
