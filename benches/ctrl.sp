MAMRIS ctrl bench: detectors, clock and dead time of pzctrl
* ============================================================================
* ctrl.sp   pzctrl driven by recorded G1, G2 and B waveforms
* ============================================================================

* The records are one transducer cycle of the active diodes at tt, for VDD
* 1.2 V and 1.4 V, repeated from trec on (tests/cases/gate_records.inc,
* made by mamris/study/gate_records.py).  The run covers two cycles after
* the supply ramp: the first brings CLK into step, the second is measured.

* ----------------------------------------------------------------------------
* Timing, supply ramped from 0 V over 100 us, bias
* ----------------------------------------------------------------------------
.param ibias=10n
.param tramp=100u trec=200u period=5m
.param tstop={trec + 2*period}
.csparam tstop_s={tstop}
.csparam period_s={period}
.csparam tmax_s=1u
.csparam half_s={vdd/2}

* The bias current and the records scale with the supply during the ramp,
* as they would in the rectifier.
Vdd       vdd     0       PWL(0 0 {tramp} {vdd})
Bib       vdd     ib      I = {ibias}*v(vdd)/{vdd}

* ----------------------------------------------------------------------------
* Recorded gates and B (nodes rec_g1, rec_g2, rec_b)
* ----------------------------------------------------------------------------
.include $ROOT/tests/cases/gate_records.inc

* D1's switched well follows the higher of B and VRECT.  The ammeter takes
* the detector's current from B into the supply figure.
Bg1       g1      0       V = v(rec_g1)*v(vdd)/{vdd}
Bg2       g2      0       V = v(rec_g2)*v(vdd)/{vdd}
Bb        b_in    0       V = v(rec_b)*v(vdd)/{vdd}
Bnw       nw      0       V = max(v(b_in), v(vdd))
Vbm       b_in    b       0

* ----------------------------------------------------------------------------
* Control under test, gates loaded by the reset switches
* ----------------------------------------------------------------------------
Xctrl     b nw g1 g2 vdd 0 ib clk pclk nclk pzctrl

.include $ROOT/build/netlists/powersw_sw1.spice
.include $ROOT/build/netlists/powersw_sw2.spice
Xsw1      vdd     pclk    vdd     vdd     powersw_sw1
Xsw2      0       nclk    0       0       powersw_sw2

* ----------------------------------------------------------------------------
* Transient and figures
* ----------------------------------------------------------------------------
* First-order gear, reltol 1e-4, a 1 us maximum step and 10 fF on every
* node in place of the wiring.  At tt 1.2 V ngspice stopped with a time step
* too small with reltol 1e-3, with a maximum step of 3 us or more, and with
* second-order gear, mostly where a filter node crosses mid-rail and clocks
* a flip-flop.  Trap and 1 fF also stopped, at the power-up or at detector
* edges.  With trtol 3 in place of the maximum step the run ended, but FF2
* toggled on the wrong detector edge.
.options method=gear maxord=1 reltol=1e-4 abstol=1e-12 cshunt=1e-14

.control
set num_threads=1
set numdgt=15
tran 10u $&tstop_s 0 $&tmax_s
let from = tstop_s - period_s
meas tran vdd_a avg i(vdd) from=$&from to=$&tstop_s
meas tran b_a   avg i(vbm) from=$&from to=$&tstop_s
let iq_ctrl_na = 1e9*(b_a - vdd_a)
print iq_ctrl_na

* CLK crossings of the last period in record time, a check on ctrl_post
meas tran clk_rise_s trig at=$&from targ v(clk) val=$&half_s rise=1 td=$&from
meas tran clk_fall_s trig at=$&from targ v(clk) val=$&half_s fall=1 td=$&from
wrdata ctrl.dat v(clk) v(pclk) v(nclk) v(vdd)
.endc

.end
