MAMRIS dead-time pulse bench: PULSE gates with a known gap on the reset switches
* ============================================================================
* deadtime_pulse.sp   Known gate gap on SW1 and SW2 for ctrl_post
* ============================================================================

* PCLK and NCLK are PULSE waves that follow VDD.  The gap is set at the
* probe levels: NCLK passes 0.1 VDD 0.9 of the way down its 10 ns edge and
* PCLK passes 0.9 VDD 0.1 of the way down, so PCLK's edge starts
* 0.8 x tedge + gap after NCLK's, and its low stretch is shorter by
* 1.6 x tedge + 2 x gap.  A negative gap is an overlap.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param gap=20n
.param tramp=100u tclk=1m period=5m tedge=10n tstop=5.4m tmax=10u
.param hold={period/2 - tedge}
.csparam tstop_s={tstop}
.csparam tmax_s={tmax}

* ----------------------------------------------------------------------------
* Supply and gate waves
* ----------------------------------------------------------------------------
Vdd       vdd     0       PWL(0 0 {tramp} {vdd})

Vclk_u    clk_u   0       PULSE(0 1 {tclk} {tedge} {tedge} {hold} {period})
Vnclk_u   nclk_u  0       PULSE(1 0 {tclk} {tedge} {tedge} {hold} {period})
Vpclk_u   pclk_u  0       PULSE(1 0 {tclk + 0.8*tedge + gap} {tedge} {tedge}
+                                   {hold - 1.6*tedge - 2*gap} {period})

Bclk      clk     0       V = v(vdd)*v(clk_u)
Bpclk     pclk    0       V = v(vdd)*v(pclk_u)
Bnclk     nclk    0       V = v(vdd)*v(nclk_u)

* ----------------------------------------------------------------------------
* Reset switches on pin A
* ----------------------------------------------------------------------------
Cp        a       0       25n
Xsw1      a pclk vdd vdd  powersw_sw1
Xsw2      a nclk 0 0      powersw_sw2

* ----------------------------------------------------------------------------
* Transient and record
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 1n $&tstop_s 0 $&tmax_s
wrdata ctrl.dat v(clk) v(pclk) v(nclk) v(vdd)
.endc

.end
