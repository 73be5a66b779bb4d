.. ===========================================================================
.. pair.rst   Ratioed source-input pair and guard rings
.. ===========================================================================

Ratioed source-input pair
=========================

1 Design
--------

The pair is the input stage of each active diode. Its gates are common and
the signal enters at the two sources, so with the gate and bulk fixed the
preset offset in weak inversion is UT ln(W1/W2). The ratio is set in whole
fingers of one size. Fingers of side 1 and side 2 are interleaved on one row
in the order that ``PairParams.pattern()`` gives, with one dummy at each end
whose terminals are all tied to the bulk. The finger check compares the
drawn order with a pattern written out per cell in
``tests/cases/pair_ratios.toml`` (6:4 is D1212112121D). Each pair is drawn
inside its own guard ring: a closed ptap ring for sg13_hv_nmos and a closed
ntap ring in n-well for sg13_hv_pmos, both on the bulk net B.

The ports of every pair cell are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - S1, D1
     - Source and drain of side 1, the wider side
   * - S2, D2
     - Source and drain of side 2
   * - G
     - Common gate, strapped over every active finger
   * - B
     - Bulk and guard ring, also the dummies' net

The sources drop on Metal1 past a Metal2 shield on B to two Metal2 rails
below the row, S1 above S2. The drains rise on Metal2 over the Metal1 gate
strap to two Metal2 rails above it, D1 above the strap and D2 above D1. No
source wire runs beside or across a drain wire, so the drain-to-source
coupling left is that of the fingers themselves. The shield takes the gate's
fringe field, which would otherwise land on the nearest source rail. Every
port is labelled on a pin shape of its metal, which ``make check-pins``
tests.

2 Cells
-------

The pair cells are listed below. Sizes are those that the layout generator
printed and areas those of ``signoff run signoff/primitives.toml -v`` at
commit 6827a48, and at commit eb21445 for pair_d2 and pair_d1. These two are
the input pairs of D2 and D1 that the sizing study chose
(``doc/sizing.rst``), and the catalog reads their sizes from
``mamris/primitives/sizes.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Type
     - Finger W x L (um)
     - 1:2
     - Row
     - Size (um)
     - Area (um2)
   * - pair_d2
     - sg13_hv_nmos
     - 4 x 4
     - 8:6
     - D12121211212121D
     - 82.08 x 10.31
     - 846.2
   * - pair_d1
     - sg13_hv_pmos
     - 2 x 2
     - 6:4
     - D1212112121D
     - 39.12 x 8.57
     - 335.3
   * - pair_n64
     - sg13_hv_nmos
     - 4 x 4
     - 6:4
     - D1212112121D
     - 62.16 x 10.31
     - 640.9
   * - pair_n43
     - sg13_hv_nmos
     - 2 x 2
     - 4:3
     - D1212121D
     - 29.22 x 8.31
     - 242.8
   * - pair_n21
     - sg13_hv_nmos
     - 2 x 2
     - 2:1
     - D121D
     - 17.30 x 8.31
     - 143.8
   * - pair_p43
     - sg13_hv_pmos
     - 2 x 2
     - 4:3
     - D1212121D
     - 30.18 x 8.57
     - 258.6
   * - pair_p21_long
     - sg13_hv_pmos
     - 10 x 1
     - 2:1
     - D121D
     - 13.26 x 16.57
     - 219.7

The guard ring primitives are compared by LVS through a cell that holds one
small device of the ring's type, with its bulk on the ring net B, because
LVS refuses a schematic without a device. The lone rings are still built
for the ring check. The table lists both kinds.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ring
     - Device W x L (um)
     - Ports
     - Size (um)
     - Area (um2)
   * - ring_p_nmos
     - ptap
     - sg13_hv_nmos 1 x 0.45
     - D, G, S, B
     - 3.83 x 4.52
     - 17.3
   * - ring_n_pmos
     - ntap in n-well
     - sg13_hv_pmos 1 x 0.40
     - D, G, S, B
     - 4.74 x 4.88
     - 23.1
   * - ring_p
     - ptap, inner box 4 x 3
     - none
     - B
     - 5.56 x 4.56
     - not in sign-off
   * - ring_n
     - ntap in n-well, inner box 4 x 3
     - none
     - B
     - 5.82 x 4.82
     - not in sign-off

At commit eb21445 ``signoff run signoff/primitives.toml`` ends in SIGNOFF
PASS. DRC, LVS and PEX pass on all twenty cells, the five planted faults
are caught and every row is met. The finger check passes on the seven
pairs, and the ring and pin checks on all twenty-two built cells.

3 Coupling
----------

The port-to-port capacitances below are the sums over the extracted netlist
that ``make coupling`` printed at commit 6827a48 (``signoff extract``, then
``python -m mamris.study.coupling``). The two side comparisons must agree
within 10 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - D1-S2 / D2-S1 (fF)
     - Difference
     - G-S1 / G-S2 (fF)
     - Difference
   * - pair_n64
     - 1.285 / 1.267
     - 1.4 %
     - 1.227 / 0.848
     - 30.9 %
   * - pair_n43
     - 0.495 / 0.485
     - 2.0 %
     - 0.441 / 0.360
     - 18.4 %
   * - pair_n21
     - 0.165 / 0.162
     - 2.0 %
     - 0.198 / 0.120
     - 39.4 %
   * - pair_p43
     - 0.495 / 0.485
     - 2.0 %
     - 0.441 / 0.360
     - 18.4 %
   * - pair_p21_long
     - 0.787 / 0.782
     - 0.7 %
     - 0.605 / 0.323
     - 46.7 %

The drain-to-source comparison is met on every pair. The earlier layout,
with all four rails below the row in the order S1, S2, D1, D2, gave 9.33 fF
against 1.59 fF in pair_n64. The gate-to-source comparison is not met and
stands in ``signoff/pending``. What is left of it is the PCell's own
coupling between each source stripe and its gate, which scales with the
number of fingers of a side. In pair_n64 it comes to 0.205 fF per finger of
side 1 and 0.212 fF per finger of side 2 (the figures above divided by 6
and 4). Equal absolute figures would need capacitance added to side 2 on
purpose, which is not done. The other couplings of pair_n64 from the same
run are listed below.

.. list-table::
   :header-rows: 1

   * - Nets
     - fF
     - Nets
     - fF
   * - G-D1
     - 2.571
     - S1-B
     - 8.754
   * - G-D2
     - 1.423
     - S2-B
     - 3.634
   * - S1-S2
     - 7.053
     - G-B
     - 24.126
   * - D1-D2
     - 7.280
     - D1-B, D2-B
     - 2.048, 3.657

The S1-S2 and D1-D2 figures lie within the ranges that the kit's Magic
coefficients give for the rail geometry (``doc/coupling_hand.rst``).

4 Preset offset
---------------

pair_d2 is the input pair of the D2 op-amp and is the cell that the pair
bench (``benches/pair.sp``) measures. Each side sinks 20 nA, the drains sit
at VDD and an ideal loop on the gate holds S2 at the deck parameter vset
(0.15 V). The figures below come from the extracted netlist in
``signoff run signoff/primitives.toml`` at commit eb21445. Until that
commit the bench measured pair_n64, which gave 8.37 mV (ff_cold) to
14.11 mV and 8.39 mV to 12.43 mV over the samples at commit 6827a48.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - pair_offset, five corners
     - at least 1 mV
     - 5.89 mV (ff_cold) to 9.97 mV
   * - pair_offset_mismatch, 40 samples at tt
     - at least 1 mV
     - 6.47 mV (sample 14) to 9.92 mV

``tests/test_pair_offset.py`` runs the same bench on the schematic netlist
through ``signoff sim signoff/primitives.toml pair --schematic --corner tt
--at temp=-40,27,125 --samples 0`` and compares the offset with
UT ln(W1/W2) within 0.3 mV. The values below were printed by
``pytest -s tests/test_pair_offset.py`` at commit eb21445 (pair_d2, 8:6).

.. list-table::
   :header-rows: 1

   * - Temperature
     - vos_mv
     - UT ln(4/3)
     - Difference
   * - -40 C
     - 5.895 mV
     - 5.780 mV
     - +0.115 mV
   * - 27 C
     - 7.544 mV
     - 7.441 mV
     - +0.103 mV
   * - 125 C
     - 9.970 mV
     - 9.870 mV
     - +0.100 mV

The same test on pair_n64 at commit 6827a48 gave +0.227 mV at -40 C, only
0.07 mV inside its tolerance.

5 Mismatch
----------

The kit draws a threshold shift for every finger with a sigma of
7 mV um over the square root of its area
(``sg13g2_hv_nmos_delvto_mm`` in the kit's mismatch library). With the gate
and bulk fixed the source-referred offset is the threshold difference
divided by the slope factor n. ``tests/test_pair_sigma.py`` takes n from
the gate step that holds equal currents while vset moves from 0.14 V to
0.16 V, and compares the sigma of 200 samples with that figure. The sigma
of N samples scatters by about 1/sqrt(2 (N - 1)) of itself, so the test
allows 2.5 times that scatter, 12.5 %. Raw Pelgrom, n = 1.32 times the
expected figure, lies outside that band, which 40 samples could not show
(their sigma read 0.984 mV, a ratio of 1.15). The values below were printed
by ``pytest -s tests/test_pair_sigma.py`` at commit fa82d38 (6:4 at
4 x 4 um, tt, 27 C, 81 s of CPU).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - sigma(VT), side 1 (6 fingers) and side 2 (4 fingers)
     - 0.714 mV, 0.875 mV
   * - sigma of the difference
     - 1.130 mV
   * - Slope factor n
     - 1.321
   * - Expected offset sigma, 1.130 mV / n
     - 0.856 mV
   * - Offset sigma over 200 samples
     - 0.877 mV
   * - Ratio to 0.856 mV, and to raw Pelgrom
     - 1.025, 0.776

6 Choice of the D2 pair
-----------------------

The whole amplifier must keep 1 mV of offset at 3.5 sigma at -40 C. The load
mirror refers its mismatch to the input one to one, so the margin below is
the mean at -40 C less 3.5 sqrt(2) times the pair's own sigma, which takes
the mirror's sigma equal to the pair's. The table is the output of
``make pair-study`` (schematic netlists through ``signoff sim`` with
``signoff/pair_study.toml``, tt, 40 samples with signoff's fixed seeds,
415 s of CPU in 243 s on two cores). Offsets are in mV.

.. list-table::
   :header-rows: 1

   * - 1:2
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
     - 2 x 2
     - 7.52
     - 1.57
     - 3.95
     - 5.85
     - 1.58
     - 2.25
     - -1.99
   * - 8:6
     - 4 x 4
     - 7.55
     - 0.79
     - 5.75
     - 5.90
     - 0.80
     - 4.07
     - 1.94
   * - 8:6
     - 6 x 6
     - 7.56
     - 0.53
     - 6.35
     - 5.91
     - 0.54
     - 4.69
     - 3.26
   * - 3:2
     - 2 x 2
     - 10.47
     - 2.94
     - 4.73
     - 8.13
     - 2.98
     - 2.29
     - -6.62
   * - 3:2
     - 4 x 4
     - 10.72
     - 1.47
     - 7.87
     - 8.43
     - 1.49
     - 5.52
     - 1.04
   * - 3:2
     - 6 x 6
     - 10.80
     - 0.98
     - 8.90
     - 8.52
     - 0.99
     - 6.58
     - 3.60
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
   * - 2:1
     - 6 x 6
     - 18.99
     - 1.39
     - 16.23
     - 15.17
     - 1.41
     - 12.35
     - 8.18
   * - 4:2
     - 2 x 2
     - 18.06
     - 2.56
     - 13.33
     - 14.08
     - 2.60
     - 9.32
     - 1.23
   * - 4:2
     - 4 x 4
     - 18.35
     - 1.28
     - 15.97
     - 14.43
     - 1.30
     - 12.01
     - 8.01
   * - 4:2
     - 6 x 6
     - 18.45
     - 0.85
     - 16.85
     - 14.54
     - 0.86
     - 12.93
     - 10.27

6:4 at 4 x 4 um keeps a margin of 3.2 mV with 160 um2 of gate and a nominal
offset near 10 mV, inside the 15 mV that the loss budget books for diode
conduction. The 2:1 and 4:2 ratios at 4 x 4 um and 6 x 6 um keep more
margin, but their nominal offset reaches about 24 mV at 125 C. At 2 x 2 um
the 2:1 pair has the largest sigma of the table and a margin of -6.70 mV.
The catalog's 4:3 and 2:1 cells at 2 x 2 um do not meet the rule and are
built only as layout sizes. This choice was provisional. The sizing
study takes the real 5 x 10 um load mirror in place of a mirror equal to
the pair, and the VT coefficients from its own ngspice runs. It chose 8:6 at
4 x 4 um for D2 (pair_d2), which keeps 1.22 mV at 3.5 sigma with the
smaller offset of the 4:3 ratio (``doc/sizing.rst``, Section 4).
