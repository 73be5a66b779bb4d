MAMRIS regulation bench: pass gate and supply current of the active diodes
* ============================================================================
* regulation.sp   G1 and G2 in regulation, supply current of D1 and D2
* ============================================================================

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
.param ibias=20n

* ----------------------------------------------------------------------------
* D2 in regulation at 45 uA and at 1 uA, and idle
* ----------------------------------------------------------------------------
* The load current leaves B into a node 1 V below VSS, so D2 must supply it.
Vneg      neg     0       -1
Vdd_45    vdd_45  0       {vdd}
Ib_45     ib_45   0       {ibias}
Iload_45  b_45    neg     45u
Xlo45     b_45 0 vdd_45 ib_45 g2_45 b_45 adiode_lo

Vdd_1     vdd_1   0       {vdd}
Ib_1      ib_1    0       {ibias}
Iload_1   b_1     neg     1u
Xlo1      b_1 0 vdd_1 ib_1 g2_1 b_1 adiode_lo

Vdd_idle  vdd_idle 0      {vdd}
Ib_idle   ib_idle 0       {ibias}
Vb_idle   b_idle  0       50m
Xidle     b_idle 0 vdd_idle ib_idle g2_idle b_idle adiode_lo

* ----------------------------------------------------------------------------
* D1 in regulation at 45 uA and at 1 uA, and idle
* ----------------------------------------------------------------------------
* The load current enters B from a node 1 V above VRECT, so D1 must carry it
* into VRECT.  IBIAS is fed from each instance's own VDD, and the idle
* supply current counts the VDD and VRECT pins.
Vpos      pos     0       {vdd + 1}

Vdd_h45   vdd_h45 0       {vdd}
Vr_h45    r_h45   0       {vdd}
Ib_h45    vdd_h45 ib_h45  {ibias}
Iload_h45 pos     b_h45   45u
Xhi45     b_h45 r_h45 vdd_h45 0 ib_h45 g1_45 nw_45 b_h45 adiode_hi

Vdd_h1    vdd_h1  0       {vdd}
Vr_h1     r_h1    0       {vdd}
Ib_h1     vdd_h1  ib_h1   {ibias}
Iload_h1  pos     b_h1    1u
Xhi1      b_h1 r_h1 vdd_h1 0 ib_h1 g1_1 nw_1 b_h1 adiode_hi

Vdd_hidle vdd_hidle 0     {vdd}
Vr_hidle  r_hidle 0       {vdd}
Ib_hidle  vdd_hidle ib_hidle {ibias}
Vb_hidle  b_hidle 0       {vdd - 50m}
Xhidle    b_hidle r_hidle vdd_hidle 0 ib_hidle g1_idle nw_idle b_hidle adiode_hi

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------
* The replica stacks float while a diode is idle, and at ff and -40 C the
* operating point did not converge without a shunt on every node.  1 TOhm
* draws at most 1.4 pA.
.options rshunt=1e12

.control
set num_threads=1
op
let g2_45u_v    = v(g2_45)
let g2_1u_v     = v(g2_1)
let vos_45u_mv  = -1000*v(b_45)
let iq_lo_na    = -1e9*i(vdd_idle)
let iq_lo_on_na = -1e9*i(vdd_45)
print g2_45u_v g2_1u_v vos_45u_mv iq_lo_na iq_lo_on_na

let g1_45u_v       = v(g1_45)
let g1_1u_v        = v(g1_1)
let vos_hi_45u_mv  = 1000*(v(b_h45) - v(r_h45))
let iq_hi_na       = -1e9*(i(vdd_hidle) + i(vr_hidle))
let iq_hi_on_na    = -1e9*i(vdd_h45)
print g1_45u_v g1_1u_v vos_hi_45u_mv iq_hi_na iq_hi_on_na
.endc

.end
