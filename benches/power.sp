MAMRIS power bench: pzrect on the load line
* ============================================================================
* power.sp   Rectifier power at a held VRECT, two load-line runs
* ============================================================================

* One source holds VRECT and VDD, so the control power counts against the
* delivered power.  Each run ramps the source from 0 V, settles for one
* transducer cycle and measures the next.  The first run holds the
* switch-level model's VRECT at this load.  The second holds the VRECT where
* the line through the first run's current, with the eq. (3) slope of
* 2 CP f, meets V/RL.

* ----------------------------------------------------------------------------
* Source, load and timing
* ----------------------------------------------------------------------------
.param ip=45u cp=25n rp=1meg f=200
.param rl=100k
.param tramp=100u
.param period={1/f}

* Switch-level VRECT with RP at 80, 100 and 120 kOhm (1.231, 1.381 and
* 1.502 V), by a parabola through the three.
.param vfirst={1.381 + 0.5*(1.502 - 1.231)*(rl - 100k)/20k
+              + 0.5*(1.502 + 1.231 - 2*1.381)*((rl - 100k)/20k)*((rl - 100k)/20k)}
.param vhold={vfirst}

.csparam rl_ohm={rl}
.csparam vfirst_v={vfirst}
.csparam period_s={period}
.csparam tstop_s={2*period}
.csparam slope_s={2*cp*f}

* ----------------------------------------------------------------------------
* Held supply and transducer
* ----------------------------------------------------------------------------
* The cosine puts both reset edges of the measured cycle at a quarter and
* three quarters of it, far from its ends.  Its amplitude ramps with the
* supply, so that the operating point holds no source current.
Vsup      vsup    0       PWL(0 0 {tramp} {vhold})
Vir       vsup    vrect   0
Vid       vsup    vdd     0

Bip       a       b       I = {ip}*cos({2*pi*f}*time)*min(time/{tramp}, 1)
Cp        b       a       {cp}
Rp        b       a       {rp}

Xpz       a b vrect vdd 0 pzrect

* ----------------------------------------------------------------------------
* Off level of each pass gate
* ----------------------------------------------------------------------------
* A copy of each pass device at a 10 mV forward drop, its gate swept by one
* DC analysis after the transients.  The off level is the gate at 100 nA.
Voff_r    off_r   0       {vhold}
Voff_b    off_b   0       {vhold + 10m}
Voff_n    off_n   0       -10m
Voff_g2   off_g2  0       0
Eoff_g1   off_g1  0       off_r off_g2 1
Xoff_hi   off_r off_g1 off_b off_b powersw_d1
Xoff_lo   off_n off_g2 0 0 powersw_d2

* ----------------------------------------------------------------------------
* Integration
* ----------------------------------------------------------------------------
* First-order gear, 10 fF on every node and abstol 1e-13, as in the ctrl
* bench.  With second-order gear every run stopped on a time step too small
* during the supply ramp, at node A.  The replica stacks of an idle diode
* float, so every node also has 1 TOhm to ground, which draws at most 3 pA.
.options method=gear maxord=1 rshunt=1e12 cshunt=1e-14 abstol=1e-13

.control
set num_threads=1
set filetype=binary

* first run, at the model's VRECT
tran 20u $&tstop_s $&period_s
meas tran i_first avg i(vsup) from=$&period_s to=$&tstop_s
let v1_v   = vfirst_v
let p1_uw  = 1e6*v1_v*i_first
let v_next = (i_first + slope_s*v1_v)/(1/rl_ohm + slope_s)

* second run, at the operating point
alterparam vhold = $&v_next
reset
tran 20u $&tstop_s $&period_s
let v1_v    = tran1.v1_v
let p1_uw   = tran1.p1_uw
let vrect_v = tran1.v_next
wrdata power_post.dat v(a) v(b) v(vsup) i(vsup) i(vir) v(xpz.g1) v(xpz.g2) v(xpz.clk)
write power_all.raw
print v1_v p1_uw vrect_v

dc voff_g2 0 $&vrect_v 1m
meas dc g2_off_v find v(off_g2) when i(voff_n)=100n
meas dc g1_off_v find v(off_g1) when i(voff_r)=100n
let rl      = rl_ohm
let vrect_v = tran2.vrect_v
print rl vrect_v g1_off_v g2_off_v > power_levels.txt
.endc

.end
