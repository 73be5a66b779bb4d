MAMRIS edge bench: D2 takeover after the negative reset edge
* ============================================================================
* edge.sp   Time that B stays below -0.3 V after the negative reset edge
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
.endc

.end
