.. ===========================================================================
.. sizing.rst   Sizing study of the rectifier
.. ===========================================================================

Sizing study
============

1 Source and power
------------------

The rectifier is sized for the transducer of the second document
(Section II): a sine current source IP of 45 uA at 200 Hz with CP 25 nF and
RP 1 MOhm, into CL 10 uF. The equations are eqs. (1) to (8) of the first
document (Section II.A), evaluated by ``mamris/study/sizing.py``. With the
capacitor reset, CP is charged from 0 to VRECT every half cycle, so the
charge per cycle splits into the loss of eq. (1) and the charge into CL of
eq. (3). Equating the power of eq. (4) with VRECT^2/RL gives VRECT and the
power of eq. (6) for a load RL.

The figures below were printed by ``make sizing`` at commit eb21445 and are
checked against hand values in ``tests/test_sizing.py``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Eq.
     - Value
   * - VOC = IP / (2 pi f CP)
     -
     - 1.4324 V
   * - Qavail = 4 CP VOC, per cycle
     - (2)
     - 143.24 nC
   * - Pmax = 2 CP f VOC^2
     - (7)
     - 20.518 uW
   * - Optimal RL = 1 / (2 CP f)
     -
     - 100.0 kOhm
   * - Full bridge with VD 0.4 V, CP f (VOC - 2 VD)^2
     - (8)
     - 2.000 uW

The load range of the specification is 80 kOhm to 120 kOhm. The figures of
eqs. (1), (3) and (6) at its ends and at the optimum are listed below.

.. list-table::
   :header-rows: 1

   * - RL (kOhm)
     - VRECT (V)
     - P, eq. (6) (uW)
     - Qloss, eq. (1) (nC)
     - Qrect, eq. (3) (nC)
   * - 80
     - 1.2732
     - 20.264
     - 63.66
     - 79.58
   * - 100
     - 1.4324
     - 20.518
     - 71.62
     - 71.62
   * - 120
     - 1.5626
     - 20.348
     - 78.13
     - 65.11

2 Gate drive and kit figures
----------------------------

The gate drive of both reset switches is VRECT. It is lowest at the light
end of the load range when the rectifier sits at its efficiency floor. The
study reads that floor from the locked row eff_80k (65 % at 80 kOhm), so the
lowest VRECT is sqrt(0.65 x 20.518 uW x 80 kOhm) = 1.033 V. Every switch
and pass device is sized at this drive.

The kit figures come from ngspice runs of the kit's models that the study
starts itself through ``signoff sim`` with ``signoff/sizing_study.toml``.
That configuration is no sign-off. Its corners are the fifteen process and
temperature points of cornerMOShv (tt, ss, ff, sf and fs at -40, 27 and
125 C). The on-resistance of one bare 10 um finger at Vds 10 mV
(``benches/switch_bare.sp``) at the 1.033 V drive is listed below, in Ohm.

.. list-table::
   :header-rows: 1

   * - Process
     - NMOS -40 C
     - NMOS 27 C
     - NMOS 125 C
     - PMOS -40 C
     - PMOS 27 C
     - PMOS 125 C
   * - tt
     - 564.4
     - 678.5
     - 862.7
     - 2002.0
     - 2012.2
     - 2027.9
   * - ss
     - 770.7
     - 885.7
     - **1073.4**
     - **2615.8**
     - 2532.0
     - 2441.0
   * - ff
     - 434.9
     - 540.1
     - 710.4
     - 1577.0
     - 1630.6
     - 1701.1
   * - sf
     - 654.4
     - 770.6
     - 958.6
     - 1770.8
     - 1806.9
     - 1854.5
   * - fs
     - 492.5
     - 602.6
     - 780.5
     - 2277.4
     - 2249.6
     - 2220.7

The worst NMOS point is ss at 125 C and the worst PMOS point is ss at
-40 C. At this low drive the PMOS threshold rise in the cold outweighs the
mobility loss in the heat, so a sizing at ss and 125 C alone would leave
SW1 short (design review Q1). The study also runs the 1.2 V drive of the
switch rows (from commit 560225c), where both worst points are ss at 125 C
with 730.7 Ohm for NMOS and 1819.6 Ohm for PMOS.

The threshold mismatch coefficients come from ``benches/kit_mismatch.sp``.
It holds twelve diode-connected 4 x 4 um devices of each type at 100 nA, and
every instance draws its own threshold shift. The spread of Vgs about the
mean of each run, pooled over 40 fixed-seed samples at tt (480 devices and
440 degrees of freedom of each type), gives the coefficients below. The
second column is the coefficient that the kit's mismatch library states,
which ``tests/test_sizing.py`` compares within 10 %.

.. list-table::
   :header-rows: 1

   * - Type
     - From the runs (mV um)
     - Kit library (mV um)
   * - sg13_hv_nmos
     - 7.205
     - 7.000
   * - sg13_hv_pmos
     - 4.329
     - 4.500

3 Switches and pass devices
---------------------------

Each switch is sized so that its worst finger resistance over the fifteen
points, divided by the finger count, meets the 200 Ohm limit of the rows
switch_ron_n and switch_ron_p, which the study reads from the locked
limits. A pass device must carry the 45 uA transducer peak with no more
drop than its own diode's preset offset at -40 C, because above that drop
the op-amp leaves regulation at the peak and the diode drops more than its
offset. Its target is therefore UT ln(W1/W2) at -40 C of the chosen pair
(Section 4) over 45 uA. The results below come from the same ``make sizing``
run, and the D2 row from the run at commit d363a38, which added the
reset-edge rule below.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Worst point
     - One finger (Ohm)
     - Target (Ohm)
     - Fingers of 10 um
     - Resistance (Ohm)
   * - SW2 (powersw_sw2)
     - n
     - ss, 125 C
     - 1073.4
     - 200.0
     - 6
     - 178.9
   * - SW1 (powersw_sw1)
     - p
     - ss, -40 C
     - 2615.8
     - 200.0
     - 14
     - 186.8
   * - D2 pass (powersw_d2)
     - n
     - ss, 125 C
     - 1073.4
     - 128.4
     - 22 (9 for conduction)
     - 48.8
   * - D1 pass (powersw_d1)
     - p
     - ss, -40 C
     - 2615.8
     - 181.0
     - 15
     - 174.4

The switches keep 6 and 14 fingers from their first landing. D1 shrinks from
20 to 15 fingers, because D1's pair has the larger offset.

D2 has a second rule. After the negative reset edge, B sits near -VRECT and
D2 alone pulls it back, with its gate at VDD (second review, case 1). The
time one 10 um finger takes to carry B from -VRECT to -0.3 V is CP times
the integral of dV over its current, from a DC sweep of the bare finger
(``benches/takeover.sp``) at the fifteen points and at the two drives of
the locked row d2_late_held (1.2 V and 1.4 V). The worst point is ss at
125 C and 1.2 V, with 17.25 us for one finger. The fingers are sized for
0.8 us, which leaves a fifth of the 1 us limit for the op-amp's delay, the
wiring and the reset switch. That gives 22 fingers (0.784 us), which
replace the 9 of the conduction rule. The edge bench of D2 gave 0.786 us at
the same point at commit 7743b75 (``doc/adiode.rst``, Section 5). The rows are met on the
extracted cells (``doc/powersw.rst``, Section 4).

4 Input pairs
-------------

The preset offset of a source-input pair is UT ln(W1/W2). The pair and its
1:1 load mirror add their threshold mismatch to the offset one to one, so
the offset sigma of the whole amplifier is

   sigma^2 = A_in^2 (1/(f1 a) + 1/(f2 a)) + 2 A_load^2 / a_load

where f1 and f2 are the fingers of the two sides, a is the finger area and
a_load is the area of one unit of the load mirror primitive (5 x 10 um,
``doc/mirror.rst``). The threshold difference is not divided by the slope
factor n, so the sigma is some 30 % high. The pair study of
``doc/pair.rst`` measured an offset sigma between the two (0.984 mV against
0.856 mV and 1.130 mV). A pair is accepted when its mean at -40 C less
3.5 sigma keeps the 1 mV floor of the locked row offset_lo_mismatch
(design review DR7) and its offset at 125 C stays within the 15 mV that the
loss budget books for diode conduction. Of the accepted pairs the study takes
the least offset, then the least gate area.

D2 has an NMOS pair with a PMOS load mirror, and D1 a PMOS pair with an
NMOS load mirror. The candidates are listed below with their margin at
-40 C in mV. A dash marks a candidate that fails the 15 mV conduction limit.

.. list-table::
   :header-rows: 1

   * - Ratio
     - Finger (um)
     - Offset -40 / 27 / 125 C (mV)
     - D2 sigma (mV)
     - D2 margin (mV)
     - D1 sigma (mV)
     - D1 margin (mV)
   * - 4:3
     - 2 x 2
     - 5.78 / 7.44 / 9.87
     - 2.884
     - -4.32
     - 2.193
     - -1.90
   * - 4:3
     - 4 x 4
     - 5.78 / 7.44 / 9.87
     - 1.625
     - 0.09
     - 1.661
     - -0.03
   * - 4:3
     - 6 x 6
     - 5.78 / 7.44 / 9.87
     - 1.261
     - 1.37
     - 1.543
     - 0.38
   * - 8:6
     - 2 x 2
     - 5.78 / 7.44 / 9.87
     - 2.130
     - -1.67
     - 1.856
     - -0.71
   * - 8:6
     - 4 x 4
     - 5.78 / 7.44 / 9.87
     - 1.302
     - **1.22**
     - 1.555
     - 0.34
   * - 8:6
     - 6 x 6
     - 5.78 / 7.44 / 9.87
     - 1.082
     - 1.99
     - 1.493
     - 0.56
   * - 3:2
     - 2 x 2
     - 8.15 / 10.49 / 13.91
     - 3.401
     - -3.76
     - 2.446
     - -0.41
   * - 3:2
     - 4 x 4
     - 8.15 / 10.49 / 13.91
     - 1.858
     - 1.64
     - 1.747
     - 2.03
   * - 3:2
     - 6 x 6
     - 8.15 / 10.49 / 13.91
     - 1.397
     - 3.26
     - 1.584
     - 2.60
   * - 6:4
     - 2 x 2
     - 8.15 / 10.49 / 13.91
     - 2.481
     - -0.54
     - 2.007
     - **1.12**
   * - 6:4
     - 4 x 4
     - 8.15 / 10.49 / 13.91
     - 1.450
     - 3.07
     - 1.601
     - 2.54
   * - 6:4
     - 6 x 6
     - 8.15 / 10.49 / 13.91
     - 1.162
     - 4.08
     - 1.514
     - 2.85
   * - 2:1 and 4:2
     - all
     - 13.93 / 17.93 / 23.78
     - \-
     - \-
     - \-
     - \-

D2 takes 8:6 at 4 x 4 um (pair_d2, 224 um2 of gate), the smallest accepted
4:3 ratio. No 4:3 ratio is accepted for D1, because the NMOS load mirror
alone contributes 1.44 mV of sigma. D1 therefore takes 6:4 at 2 x 2 um
(pair_d1, 40 um2 of gate), the smallest accepted 3:2 ratio. The two pairs
are drawn and signed off in ``signoff/primitives.toml``, and their ratios
and row orders are written out in ``tests/cases/pair_ratios.toml`` for the
finger check.

5 Bias currents
---------------

Each consumer's share of the supply budget of 270 nA at VRECT 1.4 V and
27 C is split equally over its branches, as listed below. The op-amp
branches are its two pair branches, its output stage and its bias input.
The pzctrl branches are the two detector loads, the two starved inverters
and the dead-time stage. The bias branches are the two core branches and the
start-up path. These currents are the starting point of the rectifier
blocks and not a measured figure.

.. list-table::
   :header-rows: 1

   * - Consumer
     - Budget (nA)
     - Branches
     - Branch current (nA)
   * - bias
     - 60
     - 3
     - 20
   * - adiode_hi (D1 op-amp)
     - 80
     - 4
     - 20
   * - adiode_lo (D2 op-amp)
     - 80
     - 4
     - 20
   * - pzctrl
     - 50
     - 5
     - 10

6 Generated sizes
-----------------

``make sizing`` writes the finger counts of the four switches, the two pairs
and the branch currents to ``mamris/primitives/sizes.toml``, which is
committed with its generator. The catalog of the primitives reads it, so the
Hdl21 and KLayout generators build powersw_sw2, powersw_sw1, powersw_d2,
powersw_d1, pair_d2 and pair_d1 at these sizes. ``tests/test_sizing.py``
reruns the kit figures and fails when the committed file differs from the
study's output.

7 Switch-level model
--------------------

7.1 Model
~~~~~~~~~

The switch-level model ``swrect`` (``mamris/study/swrect.spice``) is the
rectifier of the first document, Section II.A, with ideal elements in place
of the transistor level. SW1 and SW2 are ngspice voltage-controlled
switches. D1 and D2 are one-way conductors with a preset offset, and a
constant current source stands for the supply current of the block. The
model is never signed off and is used only by the sizing study and its
tests.

The ports of the cell are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - A
     - Transducer terminal held by the reset switches
   * - B
     - Transducer terminal served by the active diodes
   * - VRECT
     - Rectified output
   * - VSS
     - Ground, reference of the switch controls
   * - SW1_ON
     - Closes SW1 (A to VRECT) above 0.5 V
   * - SW2_ON
     - Closes SW2 (A to VSS) above 0.5 V

Each diode carries I = (knee / ron_d) ln(1 + exp((V - vos) / knee)), where V
is VB - VRECT for D1 and VSS - VB for D2. Well past the knee, the diode is an
offset vos in series with ron_d. A positive vos stops conduction before the
current reverses. The current never reverses, so a negative vos does not
model the reverse leakage of a comparator-based diode and should not be
used. The supply current iq flows from VRECT to VSS at all times.

The parameters and their ideal values are given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Ideal value
     - Description
   * - ron_sw
     - 10 Ohm
     - On-resistance of SW1 and SW2
   * - roff
     - 1 GOhm
     - Off-resistance of SW1 and SW2
   * - ron_d
     - 10 Ohm
     - On-resistance of D1 and D2
   * - vos_hi, vos_lo
     - 0 V
     - Offset of D1 and of D2
   * - knee
     - 0.1 mV
     - Width of the diode knee
   * - iq
     - 0 A
     - Supply current drawn from VRECT

The off-resistance is held at 1 GOhm, because with 1 TOhm and tightened
tolerances the closing of a switch stopped on a timestep too small. The
loss of the ideal values was measured without RP at RL 100 kOhm, where
eq. (6) gives 20.518 uW at 1.4324 V. The runs below were made at commit
b102cd7 with ``signoff sim signoff/swmodel_study.toml loadline --corner tt
--schematic --samples 0 --at rl=100000 --at rp=1e12`` and the sweeps in the
first column.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Pout (uW)
     - Against eq. (6)
   * - ``--at ron_sw=1,10 --at ron_d=1,10``
     - 20.517 to 20.528
     - 0.00 to +0.05 %
   * - ``--at roff=1e9,1e10 --at knee=1e-5,1e-4``
     - 20.510 to 20.523
     - -0.04 to +0.03 %
   * - ``--at gap=1e-7,1e-6``
     - 20.519 to 20.521
     - +0.01 to +0.02 %

The ideal values therefore cost less than 0.05 % of the power, which is
the resolution of these runs.

7.2 Load-line method
~~~~~~~~~~~~~~~~~~~~

The testbench ``benches/swmodel.sp`` (bench ``loadline`` of
``signoff/swmodel_study.toml``, which is not a sign-off configuration) runs
the model with the transducer of the second document, Section II. A sine
current source IP of 45 uA at 200 Hz drives B from A, with CP 25 nF and
RP 1 MOhm from B to A. VRECT is held by a DC source. SW2 is closed during
the positive half cycle of IP and SW1 during the negative one. Both are
driven by PULSE sources that open one switch at each zero crossing of IP and
close the other 1 us later.

With VRECT held, the reset clears CP every half cycle, so each run spends
one cycle settling and measures the next. The delivered power P(V) is the
mean current into the held source over the measured cycle times V. For the
load RL (parameter ``rl``), the control section searches the VRECT where
P(V) equals V^2/RL. The first run is at the eq. (6) VRECT, the second at
the V where V^2/RL equals the first power, and every further run takes a
secant step. The search stops when the mismatch is under 0.1 % of V^2/RL or
after 10 runs (parameters ``tolerance_pct`` and ``max_steps``).

The bench prints the figures below, from its last run whether or not the
search converged.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Description
   * - vrect_v
     - V
     - VRECT of the last run
   * - pout_uw
     - uW
     - P(V) of the last run
   * - residual_pct
     - %
     - Absolute mismatch of P(V) against V^2/RL, in % of V^2/RL
   * - steps
     - count
     - Runs of the search
   * - converged
     - flag
     - 1 when the mismatch met the tolerance, else 0

``mamris/study/switch_model.py`` fails on a point that is missing, is not a
number or did not converge. Every sweep below converged within 2 to 4 runs
with a residual under 0.1 %.

7.3 Integration
~~~~~~~~~~~~~~~

Trapezoidal integration can ring through the reset and reverse CP instead
of clearing it, which raises VRECT. The testbench therefore integrates with
Gear (``.options method=gear``) and drives the switches from PULSE sources,
whose edges are breakpoints of the time step. A clock without breakpoints
must not be used in a switch-level deck. Each run uses one ngspice thread.

7.4 Agreement with eq. (6)
~~~~~~~~~~~~~~~~~~~~~~~~~~

The model with ideal values and RP 1 MOhm was swept from 15 kOhm to
200 kOhm in 5 kOhm steps and compared with eq. (6). Every fifth point, the
ends of the load range and the worst point are given below, from
``make sizing-plot`` (which runs ``make switch-model``) at commit a8599bd.
The whole sweep is written to ``build/study/switch_model/sweep.csv``.

.. list-table::
   :header-rows: 1

   * - RL (kOhm)
     - VRECT (V)
     - VRECT eq. (6) (V)
     - Pout (uW)
     - Pout eq. (6) (uW)
     - Deviation (%)
   * - 15
     - 0.3696
     - 0.3737
     - 9.109
     - 9.309
     - -2.14
   * - 40
     - 0.8011
     - 0.8185
     - 16.043
     - 16.749
     - -4.21
   * - 65
     - 1.0976
     - 1.1286
     - 18.531
     - 19.594
     - -5.43
   * - 80
     - 1.2349
     - 1.2732
     - 19.062
     - 20.264
     - -5.93
   * - 90
     - 1.3146
     - 1.3570
     - 19.187
     - 20.461
     - -6.23
   * - 100
     - 1.3853
     - 1.4324
     - 19.193
     - 20.518
     - -6.46
   * - 115
     - 1.4793
     - 1.5323
     - 19.035
     - 20.418
     - -6.77
   * - 120
     - 1.5078
     - 1.5626
     - 18.955
     - 20.348
     - -6.85
   * - 140
     - 1.6095
     - 1.6711
     - 18.522
     - 19.948
     - -7.15
   * - 165
     - 1.7159
     - 1.7837
     - 17.843
     - 19.283
     - -7.47
   * - 190
     - 1.8033
     - 1.8769
     - 17.114
     - 18.541
     - -7.70
   * - 200
     - 1.8339
     - 1.9099
     - 16.821
     - 18.238
     - -7.77

The model is below eq. (6) at every point, because RP drains charge that
eq. (3) counts as delivered. The worst point is 200 kOhm, where the model
is 7.77 % low, so the model and eq. (6) agree within the 10 % that the test
``tests/test_switch_model.py`` requires over all 38 points.

The VRECT of the same run in the load range is compared below with the
switch-level figures of the plan.

.. list-table::
   :header-rows: 1

   * - RL (kOhm)
     - VRECT (V)
     - Plan (V)
     - Difference (%)
   * - 80
     - 1.2349
     - 1.231
     - +0.32
   * - 100
     - 1.3853
     - 1.381
     - +0.31
   * - 120
     - 1.5078
     - 1.502
     - +0.39

The plan gives the model as 8.9 % low at 200 kOhm, against 7.77 % here.
The test holds VRECT within 2 % of the plan at the three loads.

7.5 Without RP
~~~~~~~~~~~~~~

With RP opened (``rp`` 1 TOhm), the model was compared with eq. (6) up to
400 kOhm. The points below come from ``make switch-model`` at commit a8599bd
(``build/study/switch_model/no_rp.csv``).

.. list-table::
   :header-rows: 1

   * - RL (kOhm)
     - VRECT (V)
     - Pout (uW)
     - Pout eq. (6) (uW)
     - Deviation (%)
   * - 15
     - 0.3737
     - 9.309
     - 9.309
     - +0.01
   * - 100
     - 1.4324
     - 20.521
     - 20.518
     - +0.02
   * - 200
     - 1.9099
     - 18.244
     - 18.238
     - +0.04
   * - 300
     - 2.1486
     - 15.395
     - 15.388
     - +0.05
   * - 400
     - 2.2918
     - 13.139
     - 13.131
     - +0.06

Every search ended at its first run, at the eq. (6) VRECT. The largest
deviation is +0.06 % at 400 kOhm, within the 3 % that the test requires.

7.6 Figure
~~~~~~~~~~

The figure ``doc/sizing_eq6.png`` shows the eq. (6) power and the model
power with RP 1 MOhm from 15 kOhm to 200 kOhm, with the load range of
80 kOhm to 120 kOhm shaded. It was generated by ``make sizing-plot``
(``mamris/study/plot_switch_model.py``) from the sweep of Section 7.4 at
commit a8599bd, and its PNG metadata names the generator.

.. image:: sizing_eq6.png
   :alt: Output power of eq. (6) and of the switch-level model against RL
