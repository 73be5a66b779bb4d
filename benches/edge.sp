MAMRIS edge bench: D1 and D2 at the reset edges
* ============================================================================
* edge.sp   Takeover of D2 and D1 and D1's well at the reset edges
* ============================================================================

* CP holds VBA = -VRECT with B at VSS, as at the end of a D2 delivery.  An
* ideal switch pair then moves A from VRECT to VSS, B follows to about
* -VRECT, and D2 must pull it back.  An integrator counts the time that B
* spends below -0.3 V.

* ----------------------------------------------------------------------------
* Supplies, ramped from 0 V over 100 us, and bias
* ----------------------------------------------------------------------------
.param ibias=20n
.param tramp=100u tedge=150u trelease=149u tstop=155u
.param cp=25n
.csparam tstop_s={tstop}
.csparam tedge_s={tedge}

Vdd       vdd     0       PWL(0 0 {tramp} {vdd})
Ib        ib      0       {ibias}

* ----------------------------------------------------------------------------
* Transducer capacitor and reset switches
* ----------------------------------------------------------------------------
* The reset switches are a source on A that follows VRECT and falls to VSS
* in 10 ns at the edge.  B is held at VSS by a conductance that fades out
* before the edge.  Both are smooth, because hard switch models stopped
* the time step at the edge.
Cp        b       a       {cp}
Va        a       0       PWL(0 0 {tramp} {vdd} {tedge} {vdd} {tedge + 10n} 0)
Bclamp    b       0       I = v(b)*0.5m*(1 - tanh((time - {trelease})/50n))

* ----------------------------------------------------------------------------
* D2 under test
* ----------------------------------------------------------------------------
Xlo       b 0 vdd ib g2 adiode_lo

* ----------------------------------------------------------------------------
* D1 at the positive reset edge
* ----------------------------------------------------------------------------
* CP holds VBA = VRECT with B at VRECT, as at the end of a D1 delivery.  A
* then rises from VSS to VRECT in 10 ns and B follows to about 2 VRECT.
* VRECT has its own held source, whose current is D1's.
Vr_e      r_e     0       PWL(0 0 {tramp} {vdd})
Cp_e      b_e     a_e     {cp}
Va_e      a_e     0       PWL(0 0 {tedge} 0 {tedge + 10n} {vdd})
Bclamp_e  b_e     r_e     I = v(b_e, r_e)*0.5m*(1 - tanh((time - {trelease})/50n))
Ib_e      vdd     ib_e    {ibias}
Xhi       b_e r_e vdd 0 ib_e g1 nw_e adiode_hi

* ----------------------------------------------------------------------------
* Time below -0.3 V, as a voltage on a 1 F integrator (1 V per second)
* ----------------------------------------------------------------------------
Blate     0       late    I = 0.5*(1 - tanh((v(b) + 0.3)/1m))
Clate     late    0       1
Rlate     late    0       1e15

* ----------------------------------------------------------------------------
* Transient and figures
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4 abstol=1e-13

.control
set num_threads=1
tran 2n $&tstop_s 0 10n
let d2_late_us = 1e6*v(late)[length(v(late)) - 1]
let b_min_v    = vecmin(v(b))
print d2_late_us b_min_v

* D1: first time after the edge with 10 uA into VRECT, and the largest lag
* of the well behind the higher of B and VRECT
let after    = time gt tedge_s
let on       = after*(i(vr_e) gt 10e-6)
let first    = time*on + 1*(1 - on)
let d1_on_us = 1e6*(vecmin(first) - tedge_s)
let top      = v(b_e)*(v(b_e) gt v(r_e)) + v(r_e)*(v(b_e) le v(r_e))
let well_lag_mv = 1000*vecmax(after*(top - v(nw_e)))
let b_e_max_v   = vecmax(v(b_e))
print d1_on_us well_lag_mv b_e_max_v
.endc

.end
