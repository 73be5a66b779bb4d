.. ===========================================================================
.. switch_model.rst   Switch-level rectifier and its eq. (6) agreement
.. ===========================================================================

Switch-level model
==================

1 Model
-------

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

2 Load-line method
------------------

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

3 Integration
-------------

Trapezoidal integration can ring through the reset and reverse CP instead
of clearing it, which raises VRECT. The testbench therefore integrates with
Gear (``.options method=gear``) and drives the switches from PULSE sources,
whose edges are breakpoints of the time step. A clock without breakpoints
must not be used in a switch-level deck. Each run uses one ngspice thread.

4 Agreement with eq. (6)
------------------------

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

5 Without RP
------------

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

6 Figure
--------

The figure ``doc/sizing_eq6.png`` shows the eq. (6) power and the model
power with RP 1 MOhm from 15 kOhm to 200 kOhm, with the load range of
80 kOhm to 120 kOhm shaded. It was generated by ``make sizing-plot``
(``mamris/study/plot_switch_model.py``) from the sweep of Section 4 at
commit a8599bd, and its PNG metadata names the generator.

.. image:: sizing_eq6.png
   :alt: Output power of eq. (6) and of the switch-level model against RL
