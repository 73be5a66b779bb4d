MAMRIS regulation bench: pass gate and supply current of the active diodes
* ============================================================================
* regulation.sp   G2 in regulation and supply current of D2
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
Xlo45     b_45 0 vdd_45 ib_45 g2_45 adiode_lo

Vdd_1     vdd_1   0       {vdd}
Ib_1      ib_1    0       {ibias}
Iload_1   b_1     neg     1u
Xlo1      b_1 0 vdd_1 ib_1 g2_1 adiode_lo

Vdd_idle  vdd_idle 0      {vdd}
Ib_idle   ib_idle 0       {ibias}
Vb_idle   b_idle  0       50m
Xidle     b_idle 0 vdd_idle ib_idle g2_idle adiode_lo

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
op
let g2_45u_v    = v(g2_45)
let g2_1u_v     = v(g2_1)
let vos_45u_mv  = -1000*v(b_45)
let iq_lo_na    = -1e9*i(vdd_idle)
let iq_lo_on_na = -1e9*i(vdd_45)
print g2_45u_v g2_1u_v vos_45u_mv iq_lo_na iq_lo_on_na
.endc

.end
