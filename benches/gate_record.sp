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
Xhi       b vdd vdd 0 ib_hi g1 nw b adiode_hi
Xlo       b 0 vdd ib_lo g2 b adiode_lo

* ----------------------------------------------------------------------------
* Transient, record and figures
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4 abstol=1e-13

.control
set num_threads=1
tran 10n $&tstop_s $&tstart_s $&tmax_s
wrdata gate_record.dat v(g1) v(g2) v(b)

let points   = length(time)
let g1_min_v = vecmin(v(g1))
let g1_max_v = vecmax(v(g1))
let g2_min_v = vecmin(v(g2))
let g2_max_v = vecmax(v(g2))
let b_min_v  = vecmin(v(b))
let b_max_v  = vecmax(v(b))
print points g1_min_v g1_max_v g2_min_v g2_max_v b_min_v b_max_v
.endc

.end
