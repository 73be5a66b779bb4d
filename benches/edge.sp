MAMRIS edge bench: D1 and D2 at the reset edges
* ============================================================================
* edge.sp   Takeover of D2 and D1 and D1's well at the reset edges
* ============================================================================

* CP holds VBA = -VRECT with B at VSS, as at the end of a D2 delivery.  An
* ideal switch pair then moves A from VRECT to VSS, B follows to about
* -VRECT, and D2 must pull it back.

* ----------------------------------------------------------------------------
* Supplies, ramped from 0 V over 100 us, and bias
* ----------------------------------------------------------------------------
.param ibias=20n
.param tramp=100u tedge=150u tswitch=10n trelease=149u tstop=155u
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
* the time step at the edge.  The clamp is 10 mS, so CP settles with a
* time constant of 2.5 us in the 50 us between the ramp and the edge.  At
* 1 mS B still lagged its clamp by 48 mV at the edge.
Cp        b       a       {cp}
Va        a       0       PWL(0 0 {tramp} {vdd} {tedge} {vdd} {tedge + tswitch} 0)
Bclamp    b       0       I = v(b)*5m*(1 - tanh((time - {trelease})/50n))

* ----------------------------------------------------------------------------
* D2 under test
* ----------------------------------------------------------------------------
Xlo       b 0 vdd ib g2 b adiode_lo

* ----------------------------------------------------------------------------
* D1 at the positive reset edge
* ----------------------------------------------------------------------------
* CP holds VBA = VRECT with B at VRECT, as at the end of a D1 delivery.  A
* then rises from VSS to VRECT in 10 ns and B follows to about 2 VRECT.
* VRECT has its own held source, whose current is D1's.
Vr_e      r_e     0       PWL(0 0 {tramp} {vdd})
Cp_e      b_e     a_e     {cp}
Va_e      a_e     0       PWL(0 0 {tedge} 0 {tedge + tswitch} {vdd})
Bclamp_e  b_e     r_e     I = v(b_e, r_e)*5m*(1 - tanh((time - {trelease})/50n))
Ib_e      vdd     ib_e    {ibias}
Xhi       b_e r_e vdd 0 ib_e g1 nw_e b_e adiode_hi

* ----------------------------------------------------------------------------
* Transient and figures
* ----------------------------------------------------------------------------
* The print step of 100 ns is also the largest time step.  The edges are
* breakpoints of the A sources, and D2's takeover lasts 0.4 us to 0.8 us.
* reltol is 1e-4 because at the default d2_late read 2.4 % to 2.8 % below
* a run with a 10 ns step (ss_hot), and at 1e-4 it is within 0.5 %.
.options method=gear reltol=1e-4 abstol=1e-13

.control
set num_threads=1
tran 100n $&tstop_s

* D2: time below -0.3 V, summed over the steps with the crossings
* interpolated, and the swing of B below VSS
let last       = length(time) - 1
let below_0    = -0.3 - v(b)[0, last - 1]
let below_1    = -0.3 - v(b)[1, last]
let share      = (below_0*(below_0 gt 0) + below_1*(below_1 gt 0))/(abs(below_0) + abs(below_1) + 1e-12)
let d2_late_us = 1e6*mean(share*(time[1, last] - time[0, last - 1]))*last
let b_min_v    = vecmin(v(b))
let b_fall_v   = -b_min_v
print d2_late_us b_min_v b_fall_v

* D1: first time after the edge with B above VRECT and 100 uA into VRECT.
* While A rises, the rising well pushes up to 12 uA into VRECT through the
* pass device's own capacitance even with its gate tied to B, so the level
* sits well above that current.  D1 itself passes 100 uA within a few ns
* and carries some mA by the end of the edge.
let after    = time gt tedge_s
let counted  = after*(v(b_e) gt v(r_e))*(i(vr_e) gt 100e-6)
let d1_on_us = 1e6*(vecmin(time*counted + 1*(1 - counted)) - tedge_s)

* well: largest lag behind the higher of B and VRECT
let top         = v(b_e)*(v(b_e) gt v(r_e)) + v(r_e)*(v(b_e) le v(r_e))
let well_lag_mv = 1000*vecmax(after*(top - v(nw_e)))

* B: highest point, and its rise above the held VRECT
let b_e_max_v  = vecmax(v(b_e))
let b_e_rise_v = b_e_max_v - v(r_e)[length(v(r_e)) - 1]
print d1_on_us well_lag_mv b_e_max_v b_e_rise_v
.endc

.end
