* ============================================================================
* swrect.spice   Switch-level rectifier with reset switches
* ============================================================================

.subckt swrect A B VRECT VSS SW1_ON SW2_ON
+ ron_sw=10 ron_d=10 vos_hi=0 vos_lo=0 iq=0 roff=1e9 knee=0.1m

* ----------------------------------------------------------------------------
* Reset switches
* ----------------------------------------------------------------------------
* roff stays at 1 GOhm.  With 1 TOhm and tightened tolerances, the closing of
* a switch stopped on a timestep too small.
S1      A      VRECT  SW1_ON  VSS  reset_switch
S2      A      VSS    SW2_ON  VSS  reset_switch
.model reset_switch sw vt=0.5 vh=0 ron={ron_sw} roff={roff}

* ----------------------------------------------------------------------------
* Active diodes
* ----------------------------------------------------------------------------
* Softplus of the voltage past the offset, with a knee knee wide, so a
* positive offset stops conduction before the current reverses.  It is
* written as max(x, 0) + ln(1 + exp(-|x|)), so that exp never overflows when
* B jumps by VRECT at a reset.
BD1     B      VRECT  I = {knee/ron_d} * (max((V(B, VRECT) - {vos_hi})/{knee}, 0)
+                        + ln(1 + exp(-abs((V(B, VRECT) - {vos_hi})/{knee}))))
BD2     VSS    B      I = {knee/ron_d} * (max((V(VSS, B) - {vos_lo})/{knee}, 0)
+                        + ln(1 + exp(-abs((V(VSS, B) - {vos_lo})/{knee}))))

* ----------------------------------------------------------------------------
* Supply current
* ----------------------------------------------------------------------------
IQ      VRECT  VSS    {iq}

.ends swrect
