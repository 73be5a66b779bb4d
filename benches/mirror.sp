MAMRIS mirror bench: ratio error of the subthreshold current mirrors
* ============================================================================
* mirror.sp   Ratio error of the six mirrors over the output range
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
.param iref=50n
.csparam iref={iref}
.csparam vstop={vdd-0.3}

Vdd      vdd     0        {vdd}
Vout     out     0        0.7

* NMOS references flow into IN, PMOS references out of IN
Iin_n11  vdd     in_n11   {iref}
Iin_n14  vdd     in_n14   {iref}
Iin_n25  vdd     in_n25   {iref}
Iin_p11  in_p11  0        {iref}
Iin_p14  in_p14  0        {iref}
Iin_p25  in_p25  0        {iref}

* ----------------------------------------------------------------------------
* Mirrors under test        IN      OUT     S    B
* ----------------------------------------------------------------------------
Xn11     in_n11  out_n11  0    0    mirror_n11
Xn14     in_n14  out_n14  0    0    mirror_n14
Xn25     in_n25  out_n25  0    0    mirror_n25
Xp11     in_p11  out_p11  vdd  vdd  mirror_p11
Xp14     in_p14  out_p14  vdd  vdd  mirror_p14
Xp25     in_p25  out_p25  vdd  vdd  mirror_p25

* ----------------------------------------------------------------------------
* Output sense
* ----------------------------------------------------------------------------
* Each sense source reads positive for the mirror's own direction: the NMOS
* outputs sink from the shared node, the PMOS outputs source into it.
Vs_n11   out      out_n11  0
Vs_n14   out      out_n14  0
Vs_n25   out      out_n25  0
Vs_p11   out_p11  out      0
Vs_p14   out_p14  out      0
Vs_p25   out_p25  out      0

* ----------------------------------------------------------------------------
* Sweep and figures
* ----------------------------------------------------------------------------
* The default abstol of 1 pA is 2 % of a 50 nA unit, so the tolerances are
* tightened.
.options reltol=1e-6 vntol=1e-9 abstol=1e-16

.control
set num_threads=1
dc Vout 0.3 $&vstop 0.01

let err_n11_pct = 100*vecmax(abs(i(vs_n11)/(1*iref/1) - 1))
let err_n14_pct = 100*vecmax(abs(i(vs_n14)/(4*iref/1) - 1))
let err_n25_pct = 100*vecmax(abs(i(vs_n25)/(5*iref/2) - 1))
let err_p11_pct = 100*vecmax(abs(i(vs_p11)/(1*iref/1) - 1))
let err_p14_pct = 100*vecmax(abs(i(vs_p14)/(4*iref/1) - 1))
let err_p25_pct = 100*vecmax(abs(i(vs_p25)/(5*iref/2) - 1))

compose errors values err_n11_pct err_n14_pct err_n25_pct err_p11_pct err_p14_pct err_p25_pct
let err_pct = vecmax(errors)
print err_pct err_n11_pct err_n14_pct err_n25_pct err_p11_pct err_p14_pct err_p25_pct
.endc

.end
