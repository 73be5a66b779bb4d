MAMRIS takeover bench: time for one pass finger to pull CP back after a reset edge
* ============================================================================
* takeover.sp   One 10 um NMOS finger discharging CP from -VRECT to -0.3 V
* ============================================================================

* The gate sits at VDD and the drain at VSS while the source, on B, is swept
* from -VRECT up to -0.3 V.  The time one finger needs is CP times the
* integral of dV / I over the sweep, by the trapezoid rule.

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
.param cp=25n vend=-0.3 points=200
.csparam cp={cp}
.csparam vstart={-vdd}
.csparam vend={vend}
.csparam vstep={(vend + vdd)/points}

Vdd     vdd  0    {vdd}
Vb      b    0    {-vdd}
Xn      0    vdd  b    0    bare_n

.options reltol=1e-6 abstol=1e-15

.control
set num_threads=1
dc Vb $&vstart $&vend $&vstep
let amps    = abs(i(vb))
let inverse = 1/amps
let count   = length(inverse)
let total   = mean(inverse)*count - (inverse[0] + inverse[count - 1])/2
let takeover_n10_us = 1e6*cp*vstep*total
let amps_start_ma   = 1e3*amps[0]
let amps_end_ma     = 1e3*amps[count - 1]
print takeover_n10_us amps_start_ma amps_end_ma
.endc

.end
