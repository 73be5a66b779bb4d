.. ===========================================================================
.. design_review.rst   Findings on the plan and what covers them
.. ===========================================================================

Design review
=============

1 Findings
----------

Each finding on the plan below is fixed in the plan, the locked limits or
the project, and names the test or run that covers it. The figures in the
failing cases are those of the plan's design review record, which worked
them out with hand calculations and small ngspice runs of the kit's models.
None of them was rerun in this project unless the row names the run.
Where the part is not built yet, the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - The D1 gate rests at 0.57 V to 0.84 V and the D2 gate near 0.8 V in
       regulation (design review runs at tt 1.38 V, tt 1.50 V and ff 125 C
       1.50 V), so a Schmitt trigger on G1 never toggles and the block runs
       as a half-wave rectifier.
     - pzctrl is clocked from a conduction detector on each diode, a pass
       device copy at about 1/1000 width with a few-nA sink, followed by a
       current-starved inverter.
     - Detectors built (``doc/pzctrl.rst``, Section 2): one 0.3 um finger
       of each pass device on G1 or G2, loaded by 2.5 nA, then a starved
       inverter with a 15 us filter. The ctrl bench, fed with G1, G2 and B
       recorded from the active diodes, gives exactly 2 CLK edges per
       cycle at every corner and at 1.2 V and 1.4 V (own row
       ctrl_edges) on the records of the relaxing diodes (commit
       82cb6d6). On the records of the regulating diodes (commit
       5377439) it gives 2 edges at eight of the ten points and none at
       ss, -40 C, where the tt records stay under the detectors'
       threshold; listed in ``signoff/pending``. Row resets on pzrect
       stays pending as ``pzrect:spec:resets``.
   * - DR2
     - high
     - The held bench delivers about 13.6 uA into VRECT (design review
       figure), so the mean current from the held supplies is
       negative and iq_run can never fail.
     - iq_ua (held) is the mean VDD current plus the mean VRECT current in
       windows where both diodes are off and CLK has settled.
     - Not built yet (held bench). Post-script tests on synthetic records,
       pending as ``pzrect:spec:iq_run``.
   * - DR3
     - high
     - VRECT settles with a 0.5 s time constant (design review
       figure), so a CL and RL bench of a few cycles never settles and a
       faulted circuit voids the run.
     - Load-line power bench with VRECT and VDD held, one settle and one
       measured cycle per run, own row settle_pct.
     - Power bench written (``benches/power.sp``, ``doc/pzrect.rst``
       Section 2) with its post-script tests, but its transient stops at
       11 of 15 points and gives no valid figure at the rest, so it runs in
       ``make power`` outside ``signoff run``. Row settle and the CL and RL
       comparison (R3.10) stay pending as ``pzrect:spec:settle``.
   * - DR4
     - medium
     - With VDD on its own source the control power leaves the efficiency.
     - VDD and VRECT tied in the power bench and held by one source, every
       supply ramped from 0 V.
     - ``tests/test_pzrect.py`` checks that one source holds VRECT and
       VDD in ``benches/power.sp``, through two 0 V ammeters, and that it
       ramps from 0 V. The 1.38 MOhm load case waits for a power bench that
       runs through (``doc/pzrect.rst``, Section 3).
   * - DR5
     - high
     - With PCLK and NCLK both from CLK the shoot-through is at most about
       11 nA (design review runs with 20 ns to 2 us edges), so neither
       iq_run nor eff_100k can fail.
     - Locked row deadtime, at least 10 ns at the PCLK and NCLK probes. The
       iq and efficiency catch stays a listed miss.
     - pzctrl built. On the recorded gates its gap is 31.1 ns to 81.7 ns
       (own row ctrl_deadtime), and ``benches/ctrl_post.py`` gives +20.0
       and -20.0 ns for PULSE gates with a known gap and overlap on the
       switch gates. Row deadtime on the held bench and fault
       deadtime_bypassed stay pending as ``pzrect:spec:deadtime`` and
       ``mamris:fault:deadtime_bypassed`` until the held bench exists.
   * - DR6
     - medium
     - The ring check and the finger test compared the layout with a record
       written by the same generator, so a patch in the generator passed.
     - Rings required from the schematic netlist, pair ratios and literal
       row orders from ``tests/cases/pair_ratios.toml``. Both checks read
       only the GDS for what is drawn.
     - ``make check-rings`` and ``make check-fingers`` with their tests, and
       the faults ring_deleted, pair_finger_drift_layout,
       pair_finger_drift_params and pair_finger_swap in
       ``signoff/primitives.toml``.
   * - DR7
     - high
     - A source-input pair gives UT ln(W1/W2), not n UT ln(W1/W2), and the
       load mirror adds its mismatch one to one. For a 4:3 pair of
       2 x 2 um fingers with a 2 x 4 um mirror, a hand estimate of the whole
       amplifier gives about 3.9 mV sigma against 7.4 mV, so one of 40
       samples is negative with about 23 % probability. No simulation of
       the whole amplifier exists yet.
     - The offset of the whole amplifier is budgeted to keep 1 mV at
       3.5 sigma at -40 C. Rows for the bare pair and for each active diode.
     - Pair: ``tests/test_pair_offset.py`` (UT ln(W1/W2) within 0.3 mV at
       -40, 27 and 125 C through ``signoff sim``), the mismatch draw test
       of ``tests/test_pair_mismatch.py`` and rows pair_offset,
       pair_offset_mismatch. Formula: ``mamris/study/sizing.py`` takes the
       pair and its real 1:1 load mirror with VT coefficients from its own
       ngspice runs and keeps 1 mV at 3.5 sigma at -40 C. It chose 8:6 at
       4 x 4 um for D2 (margin 1.22 mV) and 6:4 at 2 x 2 um for D1 (margin
       1.12 mV), ``doc/sizing.rst`` Section 4, tested against a hand value
       of the sigma and margin in ``tests/test_sizing.py``. Whole amplifier
       of D2 on the schematic: offset_lo_mismatch 3.85 mV to 8.60 mV over
       40 samples, sigma 0.92 mV, and of D1: offset_hi_mismatch 7.55 mV to
       13.30 mV, sigma 1.45 mV (``doc/adiode.rst``, Sections 3 and 9).
   * - DR8
     - medium
     - On-resistance at a 1.2 V gate is worst at ss and 125 C (design
       review runs: 731 Ohm against 445 Ohm for a 10 um NMOS finger), so
       switches sized at ss and -40 C fail at ss_hot.
     - Sizing takes the worst of fifteen process and temperature points at
       the lowest VRECT of the load range.
     - Rows switch_ron_n and switch_ron_p at every primitive corner, run
       in ``signoff run signoff/primitives.toml`` at commit fcac827 on the
       extracted switches: met, worst at ss_hot with 122.5 Ohm for SW2
       (6 x 10 um) and 130.1 Ohm for SW1 (14 x 10 um). The bare NMOS
       finger gave 730.7 Ohm at ss_hot and 445.2 Ohm at ss_cold at 1.2 V
       (``make sizing``), as the finding states. ``make sizing`` takes the
       worst of the fifteen points at the lowest VRECT of the load range
       (1.033 V from the eff_80k floor) and keeps SW2 at 6 and SW1 at 14
       fingers, and ``tests/test_sizing.py`` tests its pick with hot and
       cold values in both orders (``doc/sizing.rst``, Sections 2 and 3).
   * - DR9
     - high
     - One pzrect run needs about 55 power points plus held runs and fault
       re-runs, which passes 60 minutes on two cores (design review probe of
       122 HV devices, 113 s of CPU for 8 cycles).
     - All pzrect simulations within 90 CPU-minutes, about 40 s per power
       point, load-line bench and a lean netlist.
     - ``make ci-time`` and ``doc/ci_time.rst``. At commit 4f8a17b the
       replay of ``make test`` on two CPUs took 1296.8 s of wall time and
       2312.0 s of CPU time against the 3600 s limit, with every signoff
       check and bench timed alone. The sub-block benches of pzrect take
       1892.2 s of CPU time so far, 1736.5 s of it in the ctrl bench,
       which now takes about 0.58 times its former CPU (R3.2). The
       90 CPU-minute budget of the pzrect simulations can be measured only
       once its power bench runs through. One whole power point at ss_hot
       and 100 kOhm took 133.6 s of CPU against the plan's 40 s, so the
       55 points would need about 122 CPU-minutes at schematic level
       (``doc/ci_time.rst``, Section 7).
   * - R2.1
     - high
     - A D2 that turns on 20 us late leaves B clamped near -0.7 V by the n+
       junctions, which inject about 17 nC per cycle into the substrate
       (hand figures of the second review case, not simulated).
       Resets still reads 2, vmax_v does not rise and the models return the
       junction current to VSS, so no locked row sees it.
     - Locked rows d2_late (power bench, 80 to 120 kOhm) and d2_late_held
       (held bench, 1.2 V and 1.4 V): the time B stays below -0.3 V after
       each reset edge, at most 1 us at every corner.
     - Edge bench of adiode_lo (``benches/edge.sp``, ideal step of A
       through CP): 0.786 us worst at ss_hot and VRECT 1.2 V on the
       schematic at commit 7743b75, with a D2 pass device of 22 fingers
       that the sizing study takes from a one-finger takeover run
       (0.784 us predicted). With the 9 fingers of the conduction rule it
       was 1.88 us (``doc/adiode.rst``, Section 5). Own row edge_b_fall
       fails a deck whose edge never happens. The locked rows are not built yet
       (power and held benches), pending as ``pzrect:spec:d2_late`` and
       ``pzrect:spec:d2_late_held``.
   * - R2.2
     - medium
     - The net of the n-well collector ring around D2 and SW2 is not stated.
       Tied to a supply it collects about 3 nC per negative reset from CL,
       up to about 4 points of efficiency (hand figures of the second review
       case), and neither the models, LVS nor a ring check that tests only
       enclosure can see it.
     - The collector ring is on VSS with its own wide path to the VSS pin.
     - ``--collector CELL:NET`` of the ring check fails unless a closed
       ntap ring, with Metal1 closed over it and no stretch of more than
       2 um without Cont, encloses the ptap ring and carries the label NET. It does not test
       the width or resistance of the path to the VSS pin. Tested on drawn
       cases only, because the rectifier cell is not built yet, pending as
       ``mamris:rings:collector_net``.

2 Findings on primitives I
--------------------------

The findings below were made on the first landing of the pair and ring
primitives. Each names the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - P1
     - Of 30 random layout faults (seed 91422), three swapped two inner
       fingers of different sides. The ratio held, so the finger count and
       LVS passed while the interdigitation was lost.
     - The finger check compares the order along the row with a pattern
       written out per pair in ``tests/cases/pair_ratios.toml``.
     - ``tests/test_fingers.py`` on the three swapped orders of the draw
       and two more, and fault pair_finger_swap.
   * - P2
     - The offset test and the mismatch study ran ngspice through their
       own deck header, with a limit in seconds.
     - Both run through ``signoff sim``, the study with
       ``signoff/pair_study.toml``.
     - ``tests/test_signoff_sim.py``, ``tests/test_pair_mismatch.py`` and
       ``tests/test_pair_sigma.py`` (offset sigma 0.877 mV over 200
       samples against 0.856 mV from the kit's coefficient over the slope
       factor, at commit fa82d38).
   * - P3
     - The strip of the PCells' pins cleared the Metal1 pin shapes of G
       and B, and labels on no metal were dropped without a word.
     - Ports are drawn after the strip. The finger and ring checks fail a
       label on no metal.
     - ``make check-pins`` with ``tests/test_pins.py``, and the label tests
       of ``tests/test_fingers.py`` and ``tests/test_rings.py``.
   * - P4
     - With the rails in the order S1, S2, D1, D2 below the row, D1-S2 was
       9.33 fF against 1.59 fF for D2-S1 in pair_n64.
     - Sources go down past a B shield and drains up over the gate strap.
     - ``make coupling``: D1-S2 against D2-S1 within 2.0 % on every pair.
       G-S1 against G-S2 is still 18 % to 47 % apart and stands in
       ``signoff/pending`` (``doc/pair.rst``, Section 3).
   * - P5
     - signoff's LVS refuses the lone rings, which have no device.
     - ring_p_nmos and ring_n_pmos hold one small device with its bulk on
       the ring and take the lone rings' place in the sign-off.
     - LVS of both cells in ``signoff run signoff/primitives.toml``.

3 Findings on primitives II
---------------------------

The findings below were made on the first landing of the mirror and power
switch primitives. Each names the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - At a 1.033 V gate drive the bare 10 um PMOS finger is worst at ss
       and -40 C (2615.8 Ohm against 2441.0 Ohm at ss and 125 C, ``make
       sizing``). SW1 sized from ss_hot alone would take 13 fingers and
       reach 201.2 Ohm at ss_cold.
     - The sizing study takes the worst of all fifteen points at each gate
       drive. SW1 has 14 fingers and SW2 6, sized at 1.033 V.
     - ``tests/test_sizing.py`` (worst pick in both orders) and
       ``signoff sim signoff/primitives.toml switch --at vdd=1.03``:
       188.8 Ohm for SW1 at ss_cold and 181.2 Ohm for SW2 at ss_hot
       (``doc/powersw.rst``, Section 4).
   * - Q2
     - No check reads the order of the mirror units along the row. LVS
       merges the parallel units of each side and sees only a change of
       count.
     - The finger check reads every mirror row against the orders written
       out in ``tests/cases/mirror_orders.toml``.
     - ``make check-fingers`` with ``tests/test_fingers.py``, and fault
       mirror_unit_swap (see F1 below).

4 Third review
--------------

The third review of the plan's design review record ran the active diodes,
pzctrl and bias at schematic level and amended the plan. Its cases are
listed below with what covers each here. A case marked open names the
issue that builds its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R3.1
     - Both active diodes relax instead of regulating while they deliver
       (gate_record bench at tt 1.4 V: G1 from VSS to about 0.85 V every
       43 us, G2 from VDD to about 0.49 V every 72 us).
     - Loop rows of the plan, Section 4.1, on a loop-gain bench. pzctrl
       filters each detector for about 15 us in the meantime.
     - Covered on the schematic. Each diode drives its pass gate through
       a replica mirror, so both loop poles follow the pass current
       (``doc/adiode.rst``, Sections 2 and 12). Loop bench at commit
       fb8c6f2: phase margin 62.5 degrees least over the corners and both
       supplies, 54.6 degrees over 40 samples, gain margin 26.1 dB least.
       Gate record: reversal 0.36 mV at most. Of the four cases of
       ``tests/test_gate_records.py`` the two of G2 pass; the two of G1
       stay strict xfails, because G1 holds steady 6 mV to 11 mV above
       the range those cases took from the previous diodes. The rows stand
       in ``signoff/pending`` until the layout.
   * - R3.2
     - The ctrl bench ran with a 200 ns maximum step and reltol 1e-4, 75 %
       of the CPU of ``make test``.
     - Benches take their step from the truncation error, with
       breakpoints at known edges.
     - The ctrl bench steps under a 1 us cap, which is what ngspice
       needed to finish at every point (``doc/pzctrl.rst``, Section 3):
       1873.4 s of CPU for its eleven runs against 3210.6 s, with every
       figure within 0.02 ns of before. The edge bench runs without its
       10 ns cap (48.4 s of CPU for its ten runs at commit 7743b75).
       ``doc/ci_time.rst``.
       The 20 s budget of a power or held run is open, issues 18 and 19.
   * - R3.3
     - The turn-off figure was taken where the current falls through
       +100 nA, so it could never turn negative.
     - The figure is where the pass current stays within 100 nA of zero,
       from a sweep through zero into reverse.
     - ``benches/adiode_post.py`` with its record tests in
       ``tests/test_adiode.py``. The faults offset_lo_inverted and
       offset_hi_inverted read -7.85 mV and -10.85 mV at tt
       (commit 7d110e0), and -6.0 to -10.8 mV and -8.4 to -14.75 mV over
       the corners in the fault check of ``signoff run`` at commit 7de0fdb.
   * - R3.4
     - The D1 turn-on time counted the edge's capacitive current.
     - Conduction counts only with B above VRECT and more than 100 uA
       into VRECT, a level well above the up to 12 uA that the rising
       well pushes into VRECT.
     - ``tests/test_edge.py``: a copy with D1's pass gate tied to B fails
       edge_d1_on, and copies released 0.95 us and 1.05 us after the edge
       read either side of the limit. A pass gate tied to VRECT conducts
       as a diode and stays a strict xfail.
   * - R3.5
     - The first no-relaxation row passed the build that prompted it.
     - No gate reversal above 50 mV from the end of turn-on until the
       current falls to 1 uA.
     - Row gate_reversal on the gate_record bench, with the end of
       turn-on taken at the gate's first on extreme after the current peak
       (``benches/gate_figures.py``, ``tests/test_gate_figures.py``). The
       relaxing diodes of commit ecb000f read 914.9 mV at tt and 1.4 V,
       the present ones 0.36 mV at most (commit fb8c6f2).
   * - R3.6
     - A diode that stays on after its reset conduction diverts current
       that no other row sees.
     - Locked rows release and release_held.
     - Row gate_release on the gate_record bench: 93.4 us longest, D1 at
       ff and 125 C, 1.2 V (commit fb8c6f2). The function is shared for
       the power and held benches, issues 18 and 19. Pending as
       ``pzrect:spec:release`` and ``pzrect:spec:release_held``.
   * - R3.7
     - The loop margin falls as the whole amplifier's offset grows.
     - Loop rows over 40 fixed-seed samples at tt.
     - Rows loop_pm_mismatch and loop_gm_mismatch: 54.6 degrees and
       26.1 dB least at tt and 1.4 V (commit fb8c6f2).
   * - R3.8
     - A stuck-off diode read as the best turn-off figure.
     - A diode whose pass current never passed 10 uA reports the reverse
       end of the sweep.
     - A record test with no conduction, and a deck test with each pass
       gate tied off, which read the reverse end, -40 mV, and fail
       offset_lo and offset_hi
       (``tests/test_adiode.py``).
   * - R3.9
     - reverse_pct read at the held source counts the supply current as
       reverse charge.
     - The VRECT pin current less its mean over the quiet windows.
     - ``benches/power_post.py`` reads the VRECT pin through its own 0 V
       source and subtracts the mean over the quiet windows. Its tests give
       below 0.01 % for 13.6 uA pulses over a 300 nA baseline and the hand
       value within 1 % for a known reverse pulse
       (``tests/test_power_post.py``). Row reverse stays pending until the
       bench runs through.
   * - R3.10
     - The comparison of the load line with CL and RL started cold.
     - CL starts at the load-line VRECT, at least 40 cycles, outside CI.
     - Open. Not run, because the closed-loop transient of pzrect does not
       run through (``doc/pzrect.rst``, Section 3).

5 Layout fault draw
-------------------

A random draw of 36 one-change faults on the primitive cells (seed 52117)
caught 29. The real survivors and their cover are listed below. The rest
were not faults: contact-only ring gaps under the ring check's 2 um,
one of 27 gate-pad contacts in a mirror, and a 1:1 mirror drawn in mirror
image.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - F1
     - mirror_n14 drawn D12222D and mirror_p14 drawn D21222D in place of
       D22122D. DRC and LVS pass, and the IN centroid moves 2.5 and 1.25
       unit pitches off the OUT centroid.
     - The finger check reads every mirror row against the orders written
       out in ``tests/cases/mirror_orders.toml``.
     - ``make check-fingers``, ``tests/test_fingers.py`` and fault
       mirror_unit_swap in ``signoff/primitives.toml``.
   * - F2
     - powersw_sw2 with the only contact of gate 3's top pad removed. LVS
       passes, and the finger's gate resistance rises about fourfold.
     - The gate pad check requires a contact on Metal1 tied to G on each
       pad of every switch finger.
     - ``make check-gates``, ``tests/test_gates.py`` and fault
       gate_pad_bare in ``signoff/primitives.toml``.
