.. ===========================================================================
.. pair.rst   Ratioed source-input pair and guard rings
.. ===========================================================================

Ratioed source-input pair
=========================

1 Design
--------

The pair is the input stage of each active diode. Its gates are common and
the signal enters at the two sources, so with the gate and bulk fixed the
preset offset in weak inversion is UT ln(WA/WB). The ratio is set in whole
fingers of one size. Fingers of side A and side B are interleaved on one row
in the order that ``PairParams.pattern()`` gives, with one dummy at each end
whose terminals are all tied to the bulk. Each pair is drawn inside its own
guard ring: a closed ptap ring for sg13_hv_nmos and a closed ntap ring in
n-well for sg13_hv_pmos, both on the bulk net B.

The ports of every pair cell are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - S1, D1
     - Source and drain of side A, the wider side
   * - S2, D2
     - Source and drain of side B
   * - G
     - Common gate, strapped over every active finger
   * - B
     - Bulk and guard ring, also the dummies' net

The sources and drains reach four Metal2 rails below the row. The gate pads
sit above the row on one Metal1 strap.

2 Cells
-------

The cells below are signed off by ``signoff run signoff/primitives.toml``.
Sizes are those the layout generator printed and areas those the same run
reported (``make test`` at commit 24a527a).

.. list-table::
   :header-rows: 1

   * - Cell
     - Type
     - Finger W x L (um)
     - A:B
     - Size (um)
     - Area (um2)
   * - pair_n64
     - sg13_hv_nmos
     - 4 x 4
     - 6:4
     - 62.16 x 9.55
     - 593.6
   * - pair_n43
     - sg13_hv_nmos
     - 2 x 2
     - 4:3
     - 29.22 x 7.55
     - 220.6
   * - pair_n21
     - sg13_hv_nmos
     - 2 x 2
     - 2:1
     - 17.30 x 7.55
     - 130.6
   * - pair_p43
     - sg13_hv_pmos
     - 2 x 2
     - 4:3
     - 30.18 x 7.81
     - 235.7
   * - pair_p21_long
     - sg13_hv_pmos
     - 10 x 1
     - 2:1
     - 13.26 x 15.81
     - 209.6
   * - ring_p
     - ptap ring
     - inner box 4 x 3
     -
     - 5.56 x 4.56
     - 25.4
   * - ring_n
     - ntap ring
     - inner box 4 x 3
     -
     - 5.82 x 4.82
     - 28.1

DRC, PEX and the ring check pass on every cell, and LVS passes on every
pair. The lone rings are not compared by LVS, because signoff refuses a
schematic that holds no device. Both stand in ``signoff/pending`` with that
reason, and ``make check-rings`` confirms each closed ring and its B label.

3 Preset offset
---------------

pair_n64 is the candidate for the D2 op-amp and is the cell that the pair
bench (``benches/pair.sp``) measures. Each side sinks 20 nA, the drains sit
at VDD and an ideal loop on the gate holds S2 at 0.15 V. The figures below
come from the extracted netlist in the same sign-off run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - pair_offset, five corners
     - at least 1 mV
     - 8.37 mV (ff_cold) to 14.11 mV
   * - pair_offset_mismatch, 40 samples at tt
     - at least 1 mV
     - 8.39 mV (sample 15) to 12.43 mV

``tests/test_pair_offset.py`` runs the same deck on the schematic netlist at
tt and compares the offset with UT ln(1.5) within 0.3 mV. The values below
were printed by ``pytest -s tests/test_pair_offset.py``.

.. list-table::
   :header-rows: 1

   * - Temperature
     - vos_mv
     - UT ln(1.5)
     - Difference
   * - -40 C
     - 8.374 mV
     - 8.146 mV
     - +0.227 mV
   * - 27 C
     - 10.690 mV
     - 10.487 mV
     - +0.203 mV
   * - 125 C
     - 14.107 mV
     - 13.911 mV
     - +0.196 mV

Note that the -40 C case is only 0.07 mV inside its tolerance.

4 Choice of the D2 pair
-----------------------

The whole amplifier must keep 1 mV of offset at 3.5 sigma at -40 C. The load
mirror refers its mismatch to the input one to one, so the margin below is
the mean at -40 C less 3.5 sqrt(2) times the pair's own sigma, which takes
the mirror's sigma equal to the pair's. The table is the output of
``python -m mamris.study.pair_mismatch`` (schematic netlists, tt, seeds 1 to
40, 2.7 minutes on two cores). Offsets are in mV.

.. list-table::
   :header-rows: 1

   * - A:B
     - Finger (um)
     - Mean 27 C
     - Sigma 27 C
     - Least 27 C
     - Mean -40 C
     - Sigma -40 C
     - Least -40 C
     - Margin
   * - 4:3
     - 2 x 2
     - 7.62
     - 2.20
     - 2.15
     - 5.97
     - 2.24
     - 0.39
     - -5.10
   * - 4:3
     - 4 x 4
     - 7.66
     - 1.10
     - 4.93
     - 6.02
     - 1.12
     - 3.24
     - 0.47
   * - 4:3
     - 6 x 6
     - 7.66
     - 0.74
     - 5.85
     - 6.03
     - 0.75
     - 4.18
     - 2.33
   * - 8:6
     - 4 x 4
     - 7.55
     - 0.79
     - 5.75
     - 5.90
     - 0.80
     - 4.07
     - 1.94
   * - 3:2
     - 4 x 4
     - 10.72
     - 1.47
     - 7.87
     - 8.43
     - 1.49
     - 5.52
     - 1.04
   * - 6:4
     - 2 x 2
     - 10.15
     - 1.96
     - 6.42
     - 7.80
     - 1.99
     - 3.95
     - -2.06
   * - 6:4
     - 4 x 4
     - 10.45
     - 0.98
     - 8.64
     - 8.13
     - 1.00
     - 6.27
     - 3.18
   * - 6:4
     - 6 x 6
     - 10.55
     - 0.66
     - 9.35
     - 8.24
     - 0.67
     - 7.01
     - 4.93
   * - 2:1
     - 2 x 2
     - 18.39
     - 4.20
     - 10.06
     - 14.43
     - 4.27
     - 5.96
     - -6.70
   * - 2:1
     - 4 x 4
     - 18.85
     - 2.09
     - 14.70
     - 14.99
     - 2.12
     - 10.77
     - 4.48

The script prints six more rows (8:6 at 2 x 2 and 6 x 6, 3:2 at 2 x 2 and
6 x 6, 4:2 at all three sizes), none of which changes the choice. 6:4 at
4 x 4 um keeps a margin of 3.2 mV with 160 um2 of gate and a nominal offset
near 10 mV, inside the 15 mV that the loss budget books for diode conduction.
The 2:1 ratios pass with more margin but reach about 24 mV at 125 C. The
catalog's 4:3 and 2:1 cells at 2 x 2 um do not meet the rule and are signed
off only as layout sizes. The choice is provisional until the sizing study
takes the real load mirror.
