MAMRIS pair bench: preset offset of the D2 input pair
* ============================================================================
* pair.sp   Preset offset of the NMOS source-input pair
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* S2 set point, a parameter so that --at can step it
.param vset=0.15

* drain set points, parameters so that --at can step them
.param vdrain1={vdd} vdrain2={vdd}

Vdd     vdd  0    {vdd}
Vset    set  0    {vset}
Vd1     d1   0    {vdrain1}
Vd2     d2   0    {vdrain2}
Isink1  s1   0    20n
Isink2  s2   0    20n

* Gate loop holds S2 at Vset.  Its output is bounded to 0..3.2 V because a
* plain VCVS let Newton settle on a kilovolt gate with both sources below
* ground.
Bloop   g    0    v = 1.6 + 1.6*tanh(2e4*(v(set) - v(s2)))

* ----------------------------------------------------------------------------
* Pair under test (side A on S1)
* ----------------------------------------------------------------------------
Xdut    s1 s2 g d1 d2 0    pair_d2

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------
* The default reltol of 1e-3 allows 0.15 mV of error on a source at 0.15 V,
* so the tolerances are tightened.
.options reltol=1e-6 vntol=1e-9 abstol=1e-16

.control
set num_threads=1
op
let vos_mv = 1000*(v(s1) - v(s2))
let vg_v   = v(g)
let vs1_v  = v(s1)
let vs2_v  = v(s2)
print vos_mv vg_v vs1_v vs2_v
.endc

.end
