MAMRIS ctrl static bench: supply current of pzctrl in its held states
* ============================================================================
* ctrl_static.sp   pzctrl held in each clock state, diodes off
* ============================================================================

* The supply ramps from 0 V over 100 us with both diodes off.  The
* flip-flops power up with Q low, but the D1 filter node starts at VSS, so
* E1 rises once that node has charged and Q1 takes QB2.  The held states
* then run through Q1 Q2 = 10, 11 and 01 (CLK high, low and high), stepped
* by a D2 and a D1 conduction.  Each held state is measured over the last
* tavg of its window and each conduction over the last half of its own,
* once the filters and latches have settled.
*
* Each iq figure is the mean current into the VDD pin, the IBIAS source
* included, plus the current into the B pin, as iq_ctrl_na of ctrl.sp
* counts it.  NW comes from a source of its own at the higher of B and
* VDD, as in ctrl.sp.

* ----------------------------------------------------------------------------
* Timing and levels
* ----------------------------------------------------------------------------
.param ibias=10n
.param tramp=100u tpower=300u thold=150u tcond=100u tedge=1u tavg=50u
.param bmid={vdd/2} bover=10m

* start of each conduction, and the stop time
.param t_c1={tramp + tpower}
.param t_c2={t_c1 + tcond + thold}
.param tstop={t_c2 + tcond + thold}

.csparam tcond_s={tcond}
.csparam tavg_s={tavg}
.csparam t_c1_s={t_c1}
.csparam t_c2_s={t_c2}
.csparam tstop_s={tstop}

* ----------------------------------------------------------------------------
* Supply, bias and the diode signals
* ----------------------------------------------------------------------------
* The bias current ramps with the supply.
Vdd       vdd     0       PWL(0 0 {tramp} {vdd})
Vpin      vdd     vdd_c   0
Iib       vdd_c   ib      PWL(0 0 {tramp} {ibias})

* G2 rises to VDD while D2 conducts, in the first conduction.  G1 follows
* VDD and drops to VSS while D1 conducts, in the second.  B sits at
* mid-rail, and just above VDD while D1 conducts.  D2's detector does not
* see B.
Vg1       g1      0       PWL(0 0 {tramp} {vdd} {t_c2} {vdd} {t_c2 + tedge} 0
+                             {t_c2 + tcond} 0 {t_c2 + tcond + tedge} {vdd})
Vg2       g2      0       PWL(0 0 {t_c1} 0 {t_c1 + tedge} {vdd}
+                             {t_c1 + tcond} {vdd} {t_c1 + tcond + tedge} 0)
Vb        b_in    0       PWL(0 0 {tramp} {bmid}
+                             {t_c2} {bmid} {t_c2 + tedge} {vdd + bover}
+                             {t_c2 + tcond} {vdd + bover} {t_c2 + tcond + tedge} {bmid})
Vbm       b_in    b       0
Vnw       nw      0       PWL(0 0 {tramp} {vdd}
+                             {t_c2} {vdd} {t_c2 + tedge} {vdd + bover}
+                             {t_c2 + tcond} {vdd + bover} {t_c2 + tcond + tedge} {vdd})

* ----------------------------------------------------------------------------
* Control under test, gates loaded by the reset switches
* ----------------------------------------------------------------------------
Xctrl     b nw g1 g2 vdd_c 0 ib clk pclk nclk pzctrl

.include $ROOT/build/netlists/powersw_sw1.spice
.include $ROOT/build/netlists/powersw_sw2.spice
Xsw1      vdd     pclk    vdd     vdd     powersw_sw1
Xsw2      0       nclk    0       0       powersw_sw2

* ----------------------------------------------------------------------------
* Transient and figures
* ----------------------------------------------------------------------------
* The settings of ctrl.sp.  Trial runs of this deck with the default
* reltol, or with a maximum step of 1 us or more, stopped with a time step
* too small at tt, ff_cold or ff_hot, where a filter node passes mid-rail
* and the clock and drivers switch in nanoseconds.
.options method=gear maxord=1 reltol=1e-4 cshunt=1e-14

.control
set num_threads=1
tran 1n $&tstop_s 0 200n

* ends of the held windows and of the conductions
let end_10 = t_c1_s
let end_11 = t_c2_s
let end_01 = tstop_s
let end_d2 = t_c1_s + tcond_s
let end_d1 = t_c2_s + tcond_s
let from_10 = end_10 - tavg_s
let from_11 = end_11 - tavg_s
let from_01 = end_01 - tavg_s
let from_d2 = end_d2 - tcond_s/2
let from_d1 = end_d1 - tcond_s/2

meas tran pin_10 avg i(vpin) from=$&from_10 to=$&end_10
meas tran b_10   avg i(vbm)  from=$&from_10 to=$&end_10
meas tran pin_11 avg i(vpin) from=$&from_11 to=$&end_11
meas tran b_11   avg i(vbm)  from=$&from_11 to=$&end_11
meas tran pin_01 avg i(vpin) from=$&from_01 to=$&end_01
meas tran b_01   avg i(vbm)  from=$&from_01 to=$&end_01
meas tran pin_d2 avg i(vpin) from=$&from_d2 to=$&end_d2
meas tran b_d2   avg i(vbm)  from=$&from_d2 to=$&end_d2
meas tran pin_d1 avg i(vpin) from=$&from_d1 to=$&end_d1
meas tran b_d1   avg i(vbm)  from=$&from_d1 to=$&end_d1
meas tran clk_10_v avg v(clk)  from=$&from_10 to=$&end_10
meas tran clk_11_v avg v(clk)  from=$&from_11 to=$&end_11
meas tran clk_01_v avg v(clk)  from=$&from_01 to=$&end_01

let iq_10_na = 1e9*(pin_10 + b_10)
let iq_11_na = 1e9*(pin_11 + b_11)
let iq_01_na = 1e9*(pin_01 + b_01)
let iq_d2_na = 1e9*(pin_d2 + b_d2)
let iq_d1_na = 1e9*(pin_d1 + b_d1)
let b_d1_na  = 1e9*b_d1
print iq_10_na iq_11_na iq_01_na iq_d2_na iq_d1_na b_d1_na
.endc

.end
