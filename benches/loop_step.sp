MAMRIS loop step bench: B after a small step of the pass current
* ============================================================================
* loop_step.sp   Step response of D1 and D2 at a held pass current
* ============================================================================

* The supplies, the bias and the pass currents ramp from 0 over 100 us, and
* the diodes then settle.  At tstep the pass current of every copy rises by 5 % in
* 10 ns.  benches/loop_step_post.py reads B's overshoot and the decay of its
* ringing as those of a second-order loop and turns each into a phase margin,
* a cross-check of the loop bench.  Each record holds B and EDGE, a 0 V to 1 V
* copy of the step that marks its time.  CP is a parameter, so that --at can
* move the margins into the range where the step rings.

* ----------------------------------------------------------------------------
* Timing, bias and transducer
* ----------------------------------------------------------------------------
.param tramp=100u tstep=1m tedge=10n tstop=2m tprint=0.5u
.param ibias=20n cp=25n rp=1meg
.param rise=1.05
.csparam tstop_s={tstop}
.csparam tprint_s={tprint}

* ----------------------------------------------------------------------------
* Supplies, ramped from 0 V over 100 us
* ----------------------------------------------------------------------------
* D2's load current leaves B into a node 1 V below VSS, D1's enters B from a
* node 1 V above VRECT.  VDD and VRECT are one node.
Vdd       vdd     0       PWL(0 0 {tramp} {vdd})
Vneg      neg     0       PWL(0 0 {tramp} -1)
Vpos      pos     0       PWL(0 0 {tramp} {vdd + 1})
Vedge     edge    0       PWL(0 0 {tstep} 0 {tstep + tedge} 1)

* ----------------------------------------------------------------------------
* D2 at 10 uA and 1 uA
* ----------------------------------------------------------------------------
Ib_lo10u  ib_lo10u  0         PWL(0 0 {tramp} {ibias})
Il_lo10u  b_lo10u   neg       PWL(0 0 {tramp} 10u {tstep} 10u {tstep + tedge} {10u*rise})
Cp_lo10u  b_lo10u   0         {cp}
Rp_lo10u  b_lo10u   0         {rp}
Xlo10u    b_lo10u 0 vdd ib_lo10u g_lo10u b_lo10u adiode_lo

Ib_lo1u   ib_lo1u   0         PWL(0 0 {tramp} {ibias})
Il_lo1u   b_lo1u    neg       PWL(0 0 {tramp} 1u {tstep} 1u {tstep + tedge} {1u*rise})
Cp_lo1u   b_lo1u    0         {cp}
Rp_lo1u   b_lo1u    0         {rp}
Xlo1u     b_lo1u 0 vdd ib_lo1u g_lo1u b_lo1u adiode_lo

* ----------------------------------------------------------------------------
* D1 at 10 uA and 1 uA
* ----------------------------------------------------------------------------
Ib_hi10u  vdd       ib_hi10u  PWL(0 0 {tramp} {ibias})
Il_hi10u  pos       b_hi10u   PWL(0 0 {tramp} 10u {tstep} 10u {tstep + tedge} {10u*rise})
Cp_hi10u  b_hi10u   vdd       {cp}
Rp_hi10u  b_hi10u   vdd       {rp}
Xhi10u    b_hi10u vdd vdd 0 ib_hi10u g_hi10u nw_hi10u b_hi10u adiode_hi

Ib_hi1u   vdd       ib_hi1u   PWL(0 0 {tramp} {ibias})
Il_hi1u   pos       b_hi1u    PWL(0 0 {tramp} 1u {tstep} 1u {tstep + tedge} {1u*rise})
Cp_hi1u   b_hi1u    vdd       {cp}
Rp_hi1u   b_hi1u    vdd       {rp}
Xhi1u     b_hi1u vdd vdd 0 ib_hi1u g_hi1u nw_hi1u b_hi1u adiode_hi

* ----------------------------------------------------------------------------
* Transient and records
* ----------------------------------------------------------------------------
* The print step is also the largest time step, and the ringing figures
* move with it.  The ringing of D2 at 10 uA with CP = 5 nF read a phase
* margin of 47.97 deg with 2 us, 50.46 deg with 1 us, 51.84 deg with 0.5 us
* and 52.26 deg with 0.25 us (tt).
.options method=gear

.control
set num_threads=1
tran $&tprint_s $&tstop_s
wrdata step_lo_10u.dat v(b_lo10u) v(edge)
wrdata step_lo_1u.dat v(b_lo1u) v(edge)
wrdata step_hi_10u.dat v(b_hi10u) v(edge)
wrdata step_hi_1u.dat v(b_hi1u) v(edge)
.endc

.end
