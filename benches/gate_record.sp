MAMRIS gate record bench: G1, G2 and B of the open-loop rectifier
* ============================================================================
* gate_record.sp   Active diode gates over one transducer cycle
* ============================================================================

* D1 and D2 serve pin B of the transducer while a source on pin A stands in
* for the reset switches.  A sits at VSS in the positive half cycle and at
* VRECT in the negative one, and flips 5 us after each zero crossing of the
* source current.  The first cycle settles, and the record starts at 5 ms.

* ----------------------------------------------------------------------------
* Timing and transducer
* ----------------------------------------------------------------------------
.param ibias=20n
.param tramp=100u period=5m flip=5u tedge=10n
.param tstart=5m tstop=11.5m tmax=1u
.param ip=45u cp=25n rp=1meg
.csparam tstart_s={tstart}
.csparam tstop_s={tstop}
.csparam tmax_s={tmax}
.csparam vdd_v={vdd}

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* VRECT and VDD are one node, held by one source.
Vdd       vdd     0       PWL(0 0 {tramp} {vdd})
Ib_lo     ib_lo   0       {ibias}
Ib_hi     vdd     ib_hi   {ibias}

* ----------------------------------------------------------------------------
* Transducer between B and A
* ----------------------------------------------------------------------------
Ip        a       b       SIN(0 {ip} {1/period})
Cp        b       a       {cp}
Rp        b       a       {rp}

* ----------------------------------------------------------------------------
* Reset switches as a source on A
* ----------------------------------------------------------------------------
* A smooth PWL with 10 ns edges, because hard switch models stopped the
* time step at the edge.  Every flip comes after the VDD ramp, so the
* high level equals VRECT.
Va        a       0       PWL(
+ 0                        0
+ {period/2 + flip}        0
+ {period/2 + flip + tedge}     {vdd}
+ {period + flip}          {vdd}
+ {period + flip + tedge}  0
+ {3*period/2 + flip}      0
+ {3*period/2 + flip + tedge}   {vdd}
+ {2*period + flip}        {vdd}
+ {2*period + flip + tedge}     0 )

* ----------------------------------------------------------------------------
* Active diodes
* ----------------------------------------------------------------------------
* D1's VRECT pin and D2's VSS pin each pass a 0 V source, so that the
* source current reads as the diode's forward current.
Vi_hi     rpin    vdd     0
Vi_lo     0       spin    0
Xhi       b rpin vdd 0 ib_hi g1 nw b adiode_hi
Xlo       b spin vdd ib_lo g2 b adiode_lo

* ----------------------------------------------------------------------------
* Off level of each pass gate
* ----------------------------------------------------------------------------
* A copy of each pass device at a 10 mV forward drop, its gate swept by one
* DC analysis from off to on.  The off level is the gate voltage at 100 nA.
Voff_r    off_r   0       {vdd}
Voff_b    off_b   0       {vdd + 10m}
Voff_n    off_n   0       -10m
Voff_g2   off_g2  0       0
Eoff_g1   off_g1  0       off_r off_g2 1
Xoff_hi   off_r off_g1 off_b off_b powersw_d1
Xoff_lo   off_n off_g2 0 0 powersw_d2

* ----------------------------------------------------------------------------
* Transient, record and figures
* ----------------------------------------------------------------------------
* reltol 1e-4 and the 1 us step cap hold the release figure.  With the
* default reltol and a 10 us cap the release read 69.5 us against 76.1 us
* at tt and 87.0 us against 93.1 us at ff_hot (1.4 V), too short by more
* than the margin to the 100 us row.
.options method=gear reltol=1e-4 abstol=1e-13

.control
set num_threads=1
tran 10n $&tstop_s $&tstart_s $&tmax_s
wrdata gate_record.dat v(g1) v(g2) v(b)
wrdata gate_post.dat v(a) i(vi_hi) i(vi_lo) v(g1) v(g2)

let points   = length(time)
let g1_min_v = vecmin(v(g1))
let g1_max_v = vecmax(v(g1))
let g2_min_v = vecmin(v(g2))
let g2_max_v = vecmax(v(g2))
let b_min_v  = vecmin(v(b))
let b_max_v  = vecmax(v(b))
print points g1_min_v g1_max_v g2_min_v g2_max_v b_min_v b_max_v

dc voff_g2 0 $&vdd_v 1m
meas dc g2_off_v find v(off_g2) when i(voff_n)=100n
meas dc g1_off_v find v(off_g1) when i(voff_r)=100n
print g1_off_v g2_off_v > gate_off.txt
print g1_off_v g2_off_v
.endc

.end
