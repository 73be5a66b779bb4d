.. ===========================================================================
.. design_review.rst   Findings on the plan and what covers them
.. ===========================================================================

Design review
=============

1 Findings
----------

The plan of the rectifier was reviewed before design work, and a second set
of cases was filed later. Each finding below is fixed in the plan, the locked
limits or the project, and names the test or run that covers it. Where the
part is not built yet, the issue that builds it is named and the item stands
in ``signoff/pending``.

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
       regulation, so a Schmitt trigger on G1 never toggles and the block
       runs as a half-wave rectifier.
     - pzctrl is clocked from a conduction detector on each diode, a pass
       device copy at about 1/1000 width with a few-nA sink, followed by a
       current-starved inverter.
     - Not built yet (pzctrl, pzrect). Row resets at every load and corner
       and an adiode plus pzctrl bench, pending as ``pzrect:spec:resets``.
   * - DR2
     - high
     - The held bench delivers about 13.6 uA into VRECT, so the mean current
       from the held supplies is negative and iq_run can never fail.
     - iq_ua (held) is the mean VDD current plus the mean VRECT current in
       windows where both diodes are off and CLK has settled.
     - Not built yet (held bench). Post-script tests on synthetic records,
       pending as ``pzrect:spec:iq_run``.
   * - DR3
     - high
     - VRECT settles with a 0.5 s time constant, so a CL and RL bench of a
       few cycles never settles and a faulted circuit voids the run.
     - Load-line power bench with VRECT and VDD held, one settle and one
       measured cycle per run, own row settle_pct.
     - Not built yet (power bench). A 3 s CL and RL run at tt against the
       load line, pending as ``pzrect:spec:settle``.
   * - DR4
     - medium
     - With VDD on its own source the control power leaves the efficiency.
     - VDD and VRECT tied in the power bench and held by one source, every
       supply ramped from 0 V.
     - Not built yet (power bench). A deck test for one source and a
       1.38 MOhm load moving eff_pct by 6.7 points.
   * - DR5
     - high
     - With PCLK and NCLK both from CLK the shoot-through is at most about
       11 nA, so neither iq_run nor eff_100k can fail.
     - Locked row deadtime, at least 10 ns at the PCLK and NCLK probes. The
       iq and efficiency catch stays a listed miss.
     - Not built yet (pzctrl). Fault deadtime_bypassed, pending as
       ``pzrect:fault:deadtime_bypassed``.
   * - DR6
     - medium
     - The ring check and the finger test compared the layout with a record
       written by the same generator, so a patch in the generator passed.
     - Rings required from the schematic netlist, pair ratios from
       ``tests/cases/pair_ratios.toml``. Both checks read only the GDS for
       what is drawn.
     - ``make check-rings`` and ``make check-fingers`` with their tests, and
       the faults ring_deleted, pair_finger_drift_layout and
       pair_finger_drift_params in ``signoff/primitives.toml``.
   * - DR7
     - high
     - A source-input pair gives UT ln(W1/W2), not n UT ln(W1/W2), and the
       load mirror adds its mismatch one to one, so a 4:3 pair of small
       fingers flips sign in one of 40 samples.
     - The offset of the whole amplifier is budgeted to keep 1 mV at
       3.5 sigma at -40 C. Rows for the bare pair and for each active diode.
     - Pair: ``tests/test_pair_offset.py`` (UT ln(W1/W2) within 0.3 mV at
       -40, 27 and 125 C) and rows pair_offset, pair_offset_mismatch. Sizing
       and adiode rows not built yet (sizing issue, adiode).
   * - DR8
     - medium
     - On-resistance at a 1.2 V gate is worst at ss and 125 C, so switches
       sized at ss and -40 C fail at ss_hot.
     - Sizing takes the worst of fifteen process and temperature points at
       the lowest VRECT of the load range.
     - Not built yet (primitives II issue, sizing issue). Rows switch_ron_n
       and switch_ron_p at every primitive corner.
   * - DR9
     - high
     - One pzrect run needs about 55 power points plus held runs and fault
       re-runs, which passes 60 minutes on two cores.
     - All pzrect simulations within 90 CPU-minutes, about 40 s per power
       point, load-line bench and a lean netlist.
     - Not built yet (primitives II issue). ``make ci-time`` and
       ``doc/ci_time.rst``.
   * - R2.1
     - high
     - A D2 that turns on 20 us late leaves B clamped near -0.7 V by the n+
       junctions, which inject about 17 nC per cycle into the substrate.
       Resets still reads 2, vmax_v does not rise and the models return the
       junction current to VSS, so no locked row sees it.
     - Own row d2_late on the power and held benches: the time B stays below
       -0.3 V after each reset edge, at most 1 us at every corner and load.
     - Not built yet (power and held benches), pending as
       ``pzrect:spec:d2_late``.
   * - R2.2
     - medium
     - The net of the n-well collector ring around D2 and SW2 is not stated.
       Tied to a supply it collects about 3 nC per negative reset from CL,
       up to about 4 points of efficiency, and neither the models, LVS nor
       a ring check that tests only enclosure can see it.
     - The collector ring is on VSS with its own low-resistance path to the
       VSS pin. The ring check takes ``--collector CELL:NET`` and fails on a
       collector ring that is absent or on another net.
     - Ring check tests on drawn cases. The rectifier cell is not built yet,
       pending as ``pzrect:rings:collector_net``.
