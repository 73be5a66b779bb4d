MAMRIS bare switch finger: on-resistance at Vds 10 mV
* ============================================================================
* switch_bare.sp   One 10 um kit finger of each type at Vds 10 mV
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and drain set points
* ----------------------------------------------------------------------------
.param vds=10m

Vdd     vdd  0    {vdd}
Vdn     dn   0    {vds}
Vdp     vdd  dp   {vds}

* ----------------------------------------------------------------------------
* Fingers under test, gate drive vdd
* ----------------------------------------------------------------------------
Xn      dn   vdd  0    0    bare_n
Xp      dp   0    vdd  vdd  bare_p

.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
op
let ron_n10_ohm = v(dn)/(-i(vdn))
let ron_p10_ohm = (v(vdd) - v(dp))/(-i(vdp))
print ron_n10_ohm ron_p10_ohm
.endc

.end
