MAMRIS mirror check bench: output currents and gate voltages at one output voltage
* ============================================================================
* mirror_ends.sp   Mirror currents at a fixed output, for tests and study
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* Output voltage and reference current, parameters so that --at can step them
.param vout=0.7
.param iref_na=50

Vdd      vdd     0        {vdd}

* NMOS references flow into IN, PMOS references out of IN
Iin_n11  vdd     in_n11   {iref_na*1e-9}
Iin_n14  vdd     in_n14   {iref_na*1e-9}
Iin_n25  vdd     in_n25   {iref_na*1e-9}
Iin_p11  in_p11  0        {iref_na*1e-9}
Iin_p14  in_p14  0        {iref_na*1e-9}
Iin_p25  in_p25  0        {iref_na*1e-9}

* Every output held by its own source
Vo_n11   out_n11 0        {vout}
Vo_n14   out_n14 0        {vout}
Vo_n25   out_n25 0        {vout}
Vo_p11   out_p11 0        {vout}
Vo_p14   out_p14 0        {vout}
Vo_p25   out_p25 0        {vout}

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
* Operating point and figures
* ----------------------------------------------------------------------------
.options reltol=1e-6 vntol=1e-9 abstol=1e-16

.control
set num_threads=1
op

* an NMOS output draws current out of its holding source, a PMOS output
* drives current into it
let iout_n11_na = -1e9*i(vo_n11)
let iout_n14_na = -1e9*i(vo_n14)
let iout_n25_na = -1e9*i(vo_n25)
let iout_p11_na =  1e9*i(vo_p11)
let iout_p14_na =  1e9*i(vo_p14)
let iout_p25_na =  1e9*i(vo_p25)

let vin_n11_v = v(in_n11)
let vin_n14_v = v(in_n14)
let vin_n25_v = v(in_n25)
let vin_p11_v = v(in_p11)
let vin_p14_v = v(in_p14)
let vin_p25_v = v(in_p25)

print iout_n11_na iout_n14_na iout_n25_na iout_p11_na iout_p14_na iout_p25_na
print vin_n11_v vin_n14_v vin_n25_v vin_p11_v vin_p14_v vin_p25_v
.endc

.end
