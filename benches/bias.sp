MAMRIS bias bench: output currents, supply current and start of the bias reference
* ============================================================================
* bias.sp   Bias reference from a VDD ramp, loaded as in pzrect
* ============================================================================

* Each output drives the IBIAS input that it serves in pzrect through a 0 V
* ammeter.  The load mirrors' outputs go to the far rail.
*
* iq_bias_na is the current into the bias's VDD pin less the currents that
* the bias sources into IHI and ICTRL, which count in the budgets of D1 and
* the control block.  The ILO current comes from D2's own diodes and never
* passes the bias's VDD pin.  t_start_us runs from the start of the VDD ramp
* until ILO first reaches 90 % of its final value.  The currents are means
* over the last tavg.

* ----------------------------------------------------------------------------
* Times
* ----------------------------------------------------------------------------
.param tramp=100u tsettle=900u tavg=100u
.csparam tstop_s={tramp + tsettle}
.csparam tavg_s={tramp + tsettle - tavg}

* ----------------------------------------------------------------------------
* Supply and the ammeter of the bias's VDD pin
* ----------------------------------------------------------------------------
Vdd       vdd     0       PWL(0 0 {tramp} {vdd})
Vpin      vdd     vdd_b   0

* ----------------------------------------------------------------------------
* Bias under test      VDD    VSS  ILO  IHI  ICTRL
* ----------------------------------------------------------------------------
Xbias     vdd_b   0    ilo  ihi  ictrl  bias

* ----------------------------------------------------------------------------
* Loads, each ammeter positive in the output's direction
* ----------------------------------------------------------------------------
* bias.spice carries its own copy of mirror_p11, so ngspice ignores the
* second one with a warning.
.include $ROOT/build/netlists/mirror_p11.spice
.include $ROOT/build/netlists/mirror_n11.spice

* D2's IBIAS on ILO
Vm_lo     lo_in   ilo     0
Xlo1      lo_in   0       vdd  vdd  mirror_p11
Xlo2      lo_in   0       vdd  vdd  mirror_p11
Xlo3      lo_in   0       vdd  vdd  mirror_p11

* D1's IBIAS on IHI
Vm_hi     ihi     hi_in   0
Xhi1      hi_in   vdd     0    0    mirror_n11
Xhi2      hi_in   vdd     0    0    mirror_n11
Xhi3      hi_in   vdd     0    0    mirror_n11

* control block's IBIAS on ICTRL
Vm_ctrl   ictrl   ctrl_in 0
Xctrl     ctrl_in vdd     0    0    mirror_n11

* ----------------------------------------------------------------------------
* Transient and figures
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7

.control
set num_threads=1
tran 100n $&tstop_s 0 2u

* means over the last tavg
meas tran mean_lo_a   avg i(vm_lo)   from=$&tavg_s to=$&tstop_s
meas tran mean_hi_a   avg i(vm_hi)   from=$&tavg_s to=$&tstop_s
meas tran mean_ctrl_a avg i(vm_ctrl) from=$&tavg_s to=$&tstop_s
meas tran mean_pin_a  avg i(vpin)    from=$&tavg_s to=$&tstop_s
let i_lo_na    = 1e9*mean_lo_a
let i_hi_na    = 1e9*mean_hi_a
let i_ctrl_na  = 1e9*mean_ctrl_a
let iq_bias_na = 1e9*(mean_pin_a - mean_hi_a - mean_ctrl_a)

* first time that ILO reaches 90 % of its final value; a reference that
* ends under 1 nA never started, and its start is the stop time
let reached    = i(vm_lo) ge 0.9e-9*i_lo_na
let first      = time*reached + tstop_s*(1 - reached)
let started    = i_lo_na gt 1
let t_start_us = 1e6*(vecmin(first)*started + tstop_s*(1 - started))
print i_lo_na i_hi_na i_ctrl_na iq_bias_na t_start_us
.endc

.end
