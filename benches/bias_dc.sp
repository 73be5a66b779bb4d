MAMRIS bias DC bench: supply voltage at which the reference starts
* ============================================================================
* bias_dc.sp   Bias reference over a slow DC sweep of VDD
* ============================================================================

* Loads as in bias.sp.  The sweep runs down from vdd, where the operating
* point is the running reference, and each point starts from the one above.
* An upward sweep from 0 V stays on the zero-current solution at ss_cold and
* ff_cold, because su_cap passes no DC current and su_leak's leakage does
* not lift Z against su_copy's at -40 C.  At tt and the hot corners the
* core starts on leakage in DC even with su_pull disconnected, so the figure
* is the supply that the running core needs and says nothing of the
* start-up path.
*
* v_start_v is the lowest VDD down to which ILO stays at 90 % or more of its
* value at vdd.  A reference that carries under 1 nA at vdd never started,
* and its start is vdd.

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
.param vstep=5m
.csparam vdd_v={vdd}
.csparam vstep_v={vstep}

Vdd       vdd     0       0
Vpin      vdd     vdd_b   0

* ----------------------------------------------------------------------------
* Bias under test      VDD    VSS  ILO  IHI  ICTRL
* ----------------------------------------------------------------------------
Xbias     vdd_b   0    ilo  ihi  ictrl  bias

* ----------------------------------------------------------------------------
* Loads, each ammeter positive in the output's direction
* ----------------------------------------------------------------------------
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
* Sweep and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
dc vdd $&vdd_v 0 -$&vstep_v

let supply  = v(vdd)
let top_a   = i(vm_lo)[0]
let i_lo_na = 1e9*top_a

* highest point under 90 %, then one step up
let below     = supply*(i(vm_lo) lt 0.9*top_a)
let started   = i_lo_na gt 1
let v_start_v = (vecmax(below) + vstep_v)*started + vdd_v*(1 - started)
print i_lo_na v_start_v
.endc

.end
