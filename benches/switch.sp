MAMRIS switch bench: on-resistance at 45 uA with the gate at vdd
* ============================================================================
* switch.sp   On-resistance of the power switches at 45 uA
* ============================================================================

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
Vdd     vdd    0      {vdd}

* ----------------------------------------------------------------------------
* NMOS switches: 45 uA into the drain, gate on vdd
* ----------------------------------------------------------------------------
Isw2    0      dsw2   45u
Xsw2    dsw2   vdd    0      0      powersw_sw2
Id2     0      dd2    45u
Xd2     dd2    vdd    0      0      powersw_d2
Ismall  0      dsmall 45u
Xsmall  dsmall vdd    0      0      powersw_small

* ----------------------------------------------------------------------------
* PMOS switches: 45 uA out of the drain, source and n-well on vdd, gate on 0
* ----------------------------------------------------------------------------
Isw1    dsw1   0      45u
Xsw1    dsw1   0      vdd    vdd    powersw_sw1
Id1     dd1    0      45u
Xd1     dd1    0      vdd    vdd    powersw_d1

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
op
let ron_n_ohm     = v(dsw2)/45e-6
let ron_p_ohm     = (v(vdd) - v(dsw1))/45e-6
let ron_d2_ohm    = v(dd2)/45e-6
let ron_d1_ohm    = (v(vdd) - v(dd1))/45e-6
let ron_small_ohm = v(dsmall)/45e-6
print ron_n_ohm ron_p_ohm ron_d2_ohm ron_d1_ohm ron_small_ohm
.endc

.end
