MAMRIS kit mismatch bench: threshold spread of identical diode-connected devices
* ============================================================================
* kit_mismatch.sp   Vgs spread of twelve identical devices of each type
* ============================================================================

* Every instance draws its own threshold shift, so the spread of Vgs over the
* twelve devices of one run estimates sigma(VT) of one device.  The sum of
* squares is taken about the run's own mean.

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
.param ibias=100n

Vdd     vdd  0    {vdd}

In1     vdd  gn1  {ibias}
In2     vdd  gn2  {ibias}
In3     vdd  gn3  {ibias}
In4     vdd  gn4  {ibias}
In5     vdd  gn5  {ibias}
In6     vdd  gn6  {ibias}
In7     vdd  gn7  {ibias}
In8     vdd  gn8  {ibias}
In9     vdd  gn9  {ibias}
In10    vdd  gn10 {ibias}
In11    vdd  gn11 {ibias}
In12    vdd  gn12 {ibias}

Ip1     gp1  0    {ibias}
Ip2     gp2  0    {ibias}
Ip3     gp3  0    {ibias}
Ip4     gp4  0    {ibias}
Ip5     gp5  0    {ibias}
Ip6     gp6  0    {ibias}
Ip7     gp7  0    {ibias}
Ip8     gp8  0    {ibias}
Ip9     gp9  0    {ibias}
Ip10    gp10 0    {ibias}
Ip11    gp11 0    {ibias}
Ip12    gp12 0    {ibias}

* ----------------------------------------------------------------------------
* Devices under test      D     G     S    B
* ----------------------------------------------------------------------------
Xn1     gn1   gn1   0    0    mm_n
Xn2     gn2   gn2   0    0    mm_n
Xn3     gn3   gn3   0    0    mm_n
Xn4     gn4   gn4   0    0    mm_n
Xn5     gn5   gn5   0    0    mm_n
Xn6     gn6   gn6   0    0    mm_n
Xn7     gn7   gn7   0    0    mm_n
Xn8     gn8   gn8   0    0    mm_n
Xn9     gn9   gn9   0    0    mm_n
Xn10    gn10  gn10  0    0    mm_n
Xn11    gn11  gn11  0    0    mm_n
Xn12    gn12  gn12  0    0    mm_n

Xp1     gp1   gp1   vdd  vdd  mm_p
Xp2     gp2   gp2   vdd  vdd  mm_p
Xp3     gp3   gp3   vdd  vdd  mm_p
Xp4     gp4   gp4   vdd  vdd  mm_p
Xp5     gp5   gp5   vdd  vdd  mm_p
Xp6     gp6   gp6   vdd  vdd  mm_p
Xp7     gp7   gp7   vdd  vdd  mm_p
Xp8     gp8   gp8   vdd  vdd  mm_p
Xp9     gp9   gp9   vdd  vdd  mm_p
Xp10    gp10  gp10  vdd  vdd  mm_p
Xp11    gp11  gp11  vdd  vdd  mm_p
Xp12    gp12  gp12  vdd  vdd  mm_p

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------
.options reltol=1e-6 vntol=1e-9 abstol=1e-16

.control
set num_threads=1
op
compose vgs_n values v(gn1) v(gn2) v(gn3) v(gn4) v(gn5) v(gn6) v(gn7) v(gn8) v(gn9) v(gn10) v(gn11) v(gn12)
compose vgs_p values v(gp1) v(gp2) v(gp3) v(gp4) v(gp5) v(gp6) v(gp7) v(gp8) v(gp9) v(gp10) v(gp11) v(gp12)
let vgs_p = v(vdd) - vgs_p
let count_n  = length(vgs_n)
let count_p  = length(vgs_p)
let ss_n_uv2 = 1e12*count_n*mean((vgs_n - mean(vgs_n))^2)
let ss_p_uv2 = 1e12*count_p*mean((vgs_p - mean(vgs_p))^2)
let vgs_n_v  = mean(vgs_n)
let vgs_p_v  = mean(vgs_p)
print ss_n_uv2 ss_p_uv2 count_n count_p vgs_n_v vgs_p_v
.endc

.end
