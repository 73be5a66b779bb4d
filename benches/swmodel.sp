MAMRIS switch-level rectifier: operating point on the load line
* ============================================================================
* swmodel.sp   Switch-level rectifier at a held VRECT, load-line search
* ============================================================================

* ----------------------------------------------------------------------------
* Source, load and model values
* ----------------------------------------------------------------------------
.param ip=45u cp=25n rp=1Meg f=200
.param rl=100k
.param ron_sw=10 ron_d=10 vos_hi=0 vos_lo=0 iq=0 roff=1e9 knee=0.1m
.param gap=1u edge=10n
.param max_steps=10 tolerance_pct=0.1

.param voc={ip/(2*3.141592653589793*f*cp)}
.param vr0={4*cp*f*voc*rl/(1 + 2*cp*f*rl)}
.param vhold={vr0}

.csparam rl={rl}
.csparam vr0={vr0}
.csparam period={1/f}
.csparam max_steps={max_steps}
.csparam tolerance_pct={tolerance_pct}

* ----------------------------------------------------------------------------
* Transducer
* ----------------------------------------------------------------------------
IP      A      B      SIN(0 {ip} {f})
CP      B      A      {cp}
RP      B      A      {rp}

* ----------------------------------------------------------------------------
* Held VRECT and switch clock
* ----------------------------------------------------------------------------
* SW2 is closed in the positive half cycle of IP, SW1 in the negative one.
* Each opens at a zero crossing and the other closes gap later.  SW2 is
* closed from the start, so that the initial operating point holds A at VSS.
Vhold   VRECT  0      {vhold}
Vsw2    SW2_ON 0      PULSE(1 0 {0.5/f} {edge} {edge} {0.5/f + gap - edge} {1/f})
Vsw1    SW1_ON 0      PULSE(0 1 {0.5/f + gap} {edge} {edge} {0.5/f - gap - edge} {1/f})

Xrect   A B VRECT 0 SW1_ON SW2_ON swrect
+       ron_sw={ron_sw} ron_d={ron_d} vos_hi={vos_hi} vos_lo={vos_lo} iq={iq}
+       roff={roff} knee={knee}

* ----------------------------------------------------------------------------
* Integration
* ----------------------------------------------------------------------------
* Trapezoidal integration can ring through the reset and reverse CP instead
* of clearing it, so the deck integrates with Gear and the switch drives are
* PULSE sources, whose edges are breakpoints.
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7

* ----------------------------------------------------------------------------
* Load-line search
* ----------------------------------------------------------------------------
* Each run holds VRECT for one settling cycle and one measured cycle, which
* is enough because the reset clears the state every half cycle.  The first
* run is at the eq. (6) VRECT, the second where V^2/RL equals the power of
* the first, and the rest take secant steps on P(V) - V^2/RL.  The figures
* of the last run are printed whether or not the search met its tolerance,
* and converged says which.
.control
set num_threads=1

let t_stop = 2*period
let t_max  = period/1000

let v_now     = vr0
let v_last    = 0
let miss_last = 0
let p_now     = 0
let miss      = 0
let residual  = 100
let steps     = 0
let converged = 0

while steps < max_steps
  alterparam vhold = $&v_now
  reset
  tran 1u $&t_stop 0 $&t_max
  meas tran i_mean avg i(vhold) from=$&period to=$&t_stop

  let p_now    = v_now*i_mean
  let p_load   = v_now^2/rl
  let miss     = p_now - p_load
  let residual = 100*abs(miss)/p_load
  let steps    = steps + 1
  destroy all

  if residual < tolerance_pct
    let converged = 1
    break
  end
  if steps = max_steps
    break
  end

  * next VRECT
  let v_next = sqrt(rl*p_now)
  if (steps > 1) & (miss <> miss_last)
    let v_next = v_now - miss*(v_now - v_last)/(miss - miss_last)
  end
  if v_next <= 0
    let v_next = v_now/2
  end
  let v_last    = v_now
  let miss_last = miss
  let v_now     = v_next
end

let vrect_v      = v_now
let pout_uw      = 1e6*p_now
let residual_pct = residual
print vrect_v pout_uw residual_pct steps converged
.endc

.end
