MAMRIS well divider bench: D1's well against B in AC
* ============================================================================
* well_divider.sp   Capacitive divider of D1's well from B
* ============================================================================

* B and the well NW sit at one level, VRECT and VDD at vdd.  An AC source on
* NW gives the whole well capacitance from its own current and the share
* that couples to B from the current of B's source.  That share k is taken
* at nine levels from VRECT to 2 VRECT, and the lag of a well that follows
* B by capacitance alone over a rise of VRECT is the integral of 1 - k.
* The cell must have its pass device, well switch and keeper tied off,
* which a copy of the netlist does.  With D1 on, B and NW are joined by
* the switch and k means nothing.

* ----------------------------------------------------------------------------
* Supplies, bias and the levels of B and NW
* ----------------------------------------------------------------------------
.param ibias=20n
.param frequency=50meg
.csparam vdd_s={vdd}
.csparam frequency_s={frequency}

Vdd       vdd     0       {vdd}
Vr        r       0       {vdd}
Vb        b       0       DC {vdd}
Vnw       nw      0       DC {vdd} AC 1
Ib        vdd     ib      {ibias}
Xhi       b r vdd 0 ib g1 nw b adiode_hi

* ----------------------------------------------------------------------------
* AC runs and figures
* ----------------------------------------------------------------------------
* 50 MHz lies near the bandwidth of a 10 ns edge.  At tt the lag moved by
* less than 0.01 % between 5 MHz and 500 MHz, and by 0.1 % with 33 levels
* in place of 9.
.control
set num_threads=1
let steps = 8
let share = vector(steps + 1)
let index = 0
while index le steps
  let level = vdd_s*(1 + index/steps)
  alter vb dc = $&level
  alter vnw dc = $&level
  ac lin 1 $&frequency_s $&frequency_s
  let const.share[const.index] = -imag(i(vb))/imag(i(vnw))
  setplot const
  let index = index + 1
end

* trapezoid of 1 - k over the rise
let rest           = 1 - share
let step_v         = vdd_s/steps
let divider_lag_mv = 1000*step_v*(mean(rest)*(steps + 1) - 0.5*(rest[0] + rest[steps]))
let well_share     = share[0]
let share_top      = share[steps]
print divider_lag_mv well_share share_top
.endc

.end
