.. ===========================================================================
.. mirror.rst   Subthreshold current mirror
.. ===========================================================================

Subthreshold current mirror
===========================

1 Design
--------

The mirror copies the nanoamp bias currents of the rectifier. A reference
current into IN flows through the diode-connected units of the input side,
and the units of the output side share their gate and deliver the current
at OUT, scaled by units_out/units_in. Every unit is one kit device of the
same size, drawn as a separate single-gate PCell and netlisted as a
separate instance, so the ratio is set in whole units and no multiplier is
used. The units are interleaved on one row in the order that
``MirrorParams.pattern()`` gives, which is the pair's algorithm with side 1
as IN and side 2 as OUT. One dummy at each end of the row has all four
terminals on the bulk net B. Each mirror is drawn inside its own guard
ring, a closed ptap ring for sg13_hv_nmos and a closed ntap ring in n-well
for sg13_hv_pmos, both on B.

The ports of every mirror cell are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - IN
     - Reference input, drains and gates of the input side and the common gate
   * - OUT
     - Drains of the output side
   * - S
     - Sources of every active unit (VSS for NMOS, VDD for PMOS)
   * - B
     - Bulk and guard ring, also the dummies' net

The sources drop on Metal1 to a Metal2 S rail below the row. The drains
rise on Metal2 over the Metal1 gate strap to two Metal2 rails above it, IN
on the near rail and OUT on the far one, as D1 and D2 in the pair. The gate
strap is joined to the IN rail by a Metal1 riser over the gate at each end
of the strap. IN, OUT and S are labelled on their Metal2 rails and B on the
ring's Metal1, which ``make check-pins`` tests.

2 Unit size
-----------

The unit size was chosen from ``make mirror-study``
(``python -m mamris.study.mirror_sizing``), which redraws the six catalog
mirrors at each candidate size and runs them on the schematic netlists
through ``signoff sim`` with ``signoff/mirror_study.toml``. The worst error
is the sign-off bench (``benches/mirror.sp``) over the three mirrors of a
type and the five primitive corners. The unit's gm/Id comes from the IN
voltage of the 1:1 mirror at 47.5 nA and 52.5 nA (``benches/mirror_ends.sp``,
tt), and the inversion coefficient IC from its ratio to the gm/Id at 0.5 nA
with the EKV relation gm n UT/Id = 2/(1 + sqrt(1 + 4 IC)). The sigma is the
spread of the signed ratio error of the 1:1 mirror with its output held at
0.7 V, over 40 mismatch samples at tt. The table is the study's output.

.. csv-table::
   :header: "Unit W x L (um)", "NMOS worst (%)", "NMOS gm/Id (1/V)", "NMOS IC", "NMOS sigma 1:1 (%)", "PMOS worst (%)", "PMOS gm/Id (1/V)", "PMOS IC", "PMOS sigma 1:1 (%)"

   "2 x 4",  2.864, 21.24, 0.447, 8.629, 0.348, 16.04, 0.870, 2.822
   "2 x 6",  2.073, 19.11, 0.707, 6.295, 0.286, 14.19, 1.334, 2.034
   "2 x 8",  1.659, 17.62, 0.959, 5.008, 0.255, 12.90, 1.792, 1.600
   "2 x 10", 1.389, 16.49, 1.202, 4.184, 0.235, 11.92, 2.244, 1.323
   "3 x 4",  2.741, 22.91, 0.290, 7.605, 0.339, 17.74, 0.582, 2.554
   "3 x 6",  1.827, 21.01, 0.462, 5.654, 0.277, 15.93, 0.899, 1.869
   "3 x 8",  1.465, 19.60, 0.631, 4.552, 0.246, 14.62, 1.214, 1.484
   "3 x 10", 1.240, 18.49, 0.795, 3.834, 0.225, 13.62, 1.526, 1.235
   "4 x 4",  2.653, 23.97, 0.211, 6.887, 0.353, 18.89, 0.434, 2.359
   "4 x 6",  1.781, 22.25, 0.340, 5.187, 0.272, 17.16, 0.674, 1.746
   "4 x 8",  1.343, 20.93, 0.466, 4.213, 0.240, 15.87, 0.914, 1.396
   "4 x 10", 1.142, 19.87, 0.590, 3.570, 0.219, 14.86, 1.153, 1.168
   "5 x 4",  2.585, 24.69, 0.164, 6.343, 0.372, 19.73, 0.343, 2.207
   "5 x 6",  1.739, 23.13, 0.266, 4.823, 0.282, 18.08, 0.537, 1.647
   "5 x 8",  1.320, 21.91, 0.367, 3.943, 0.236, 16.83, 0.731, 1.326
   "5 x 10", 1.068, 20.90, 0.467, 3.359, 0.215, 15.83, 0.924, 1.115

Every candidate keeps the ratio error under 3 % at every corner, against a
limit of 10 %, so the size is chosen for the spread, which falls with area.
The NMOS spread is the larger one and 5 x 10 um gives the least of the
grid for both types, so both types use a 5 x 10 um unit. At 50 nA the NMOS
unit runs at IC 0.47 and the PMOS unit at IC 0.92, both in moderate
inversion near its weak-inversion end. The error falls with length at
every width, as expected of an error set by the output's drain voltage.
With equal units the n and p rows also come out nearly the same length.

The 1:1 sigma can be compared with the kit's Pelgrom coefficients
(7 mV um for sg13_hv_nmos and 4.5 mV um for sg13_hv_pmos) times sqrt(2)
and gm/Id, which give 2.93 % for NMOS and 1.42 % for PMOS at 5 x 10 um. The
study's 3.36 % and 1.12 % lie 15 % above and 21 % below these. A sigma
taken from 40 samples has a 95 % interval of about 0.82 to 1.28 times the
true value, so the NMOS figure lies inside it and the PMOS figure just
below it.

The IN voltage of the 1:1 mirrors at 50 nA is listed below, from
``signoff sim signoff/mirror_study.toml ends --schematic --samples 0``. The
PMOS column gives VDD - V(IN) at VDD 1.4 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS V(IN)
     - PMOS VDD - V(IN)
   * - tt, 27 C
     - 0.551 V
     - 0.699 V
   * - ss, -40 C
     - 0.663 V
     - 0.824 V
   * - ss, 125 C
     - 0.479 V
     - 0.616 V
   * - ff, -40 C
     - 0.569 V
     - 0.721 V
   * - ff, 125 C
     - 0.388 V
     - 0.518 V

3 Cells
-------

The mirror cells are listed below. Sizes are those that the layout
generator printed (``make views``) and areas those of
``signoff run signoff/primitives.toml`` at commit 129a77b.

.. list-table::
   :header-rows: 1

   * - Cell
     - Type
     - Unit W x L (um)
     - IN:OUT
     - Row
     - Size (um)
     - Area (um2)
   * - mirror_n11
     - sg13_hv_nmos
     - 5 x 10
     - 1:1
     - D12D
     - 46.32 x 10.11
     - 468.3
   * - mirror_n14
     - sg13_hv_nmos
     - 5 x 10
     - 1:4
     - D22122D
     - 79.26 x 10.11
     - 801.3
   * - mirror_n25
     - sg13_hv_nmos
     - 5 x 10
     - 2:5
     - D2122212D
     - 101.22 x 10.11
     - 1023.3
   * - mirror_p11
     - sg13_hv_pmos
     - 5 x 10
     - 1:1
     - D12D
     - 47.28 x 10.37
     - 490.3
   * - mirror_p14
     - sg13_hv_pmos
     - 5 x 10
     - 1:4
     - D22122D
     - 80.22 x 10.37
     - 831.9
   * - mirror_p25
     - sg13_hv_pmos
     - 5 x 10
     - 2:5
     - D2122212D
     - 102.18 x 10.37
     - 1059.6

In the row, 1 is a unit of the input side, 2 a unit of the output side and
D a dummy. The same run passes DRC, LVS and PEX on all six cells, and the
ring and pin checks of ``make checks`` pass on them.

The unit order along the row is read back from the GDS by the finger check
(``make check-fingers``) and compared with the orders written out in
``tests/cases/mirror_orders.toml``, because LVS merges the parallel units of
each side and sees only their count. The 1:4 and 2:5 rows put the IN
centroid on the OUT centroid. A 1:1 row cannot, and its IN unit sits one
unit pitch from its OUT unit. The fault mirror_unit_swap
(``tests/faults/mirror_unit_swap.patch``) draws mirror_n14 as D12222D and
mirror_p14 as D21222D in the layout generator only, and signoff reports it
caught by the finger check.

4 Ratio error
-------------

The mirror bench (``benches/mirror.sp``) feeds 50 nA into the IN port of
every mirror, out of VDD for NMOS and into ground for PMOS, with S and B on
ground for NMOS and on VDD for PMOS. All six outputs share one node through
a 0 V sense source each, and the node is swept from 0.3 V to VDD - 0.3 V in
10 mV steps. The error of a mirror is the largest
abs(Iout / (units_out/units_in x 50 nA) - 1) over the sweep, and the row
mirror_ratio takes the largest of the six, with a limit of 10 % at every
primitive corner. The per-mirror figures are stretch rows of
``signoff/primitives.toml`` (mirror_err_n11 and so on), which gate nothing.

The errors on the extracted netlists below come from
``signoff run signoff/primitives.toml`` at commit 129a77b
(``build/signoff/primitives/spec/values.csv``). The last column is the
same row on the schematic netlists from
``signoff sim signoff/primitives.toml mirror --schematic`` at the same
commit. Errors are in %.

.. csv-table::
   :header: "Corner", "n11", "n14", "n25", "p11", "p14", "p25", "err_pct, extracted", "err_pct, schematic"

   "tt, 27 C",   0.804, 0.804, 0.751, 0.180, 0.180, 0.163, 0.804, 0.804
   "ss, -40 C",  1.068, 1.068, 0.886, 0.215, 0.215, 0.202, 1.068, 1.068
   "ss, 125 C",  0.645, 0.645, 0.590, 0.162, 0.162, 0.159, 0.645, 0.645
   "ff, -40 C",  1.065, 1.065, 1.028, 0.186, 0.186, 0.173, 1.065, 1.065
   "ff, 125 C",  0.776, 0.776, 0.697, 0.171, 0.171, 0.206, 0.776, 0.776

The worst case is 1.07 % at ss, -40 C on mirror_n11 and mirror_n14. The
extracted and schematic figures agree to within 1e-5 %, because PEX adds
only capacitance, which a DC sweep does not see. The 1:1 and 1:4 mirrors
show the same error because every unit of both runs at 50 nA.

``tests/test_mirror_bench.py`` checks the bench against a second run. It
runs ``signoff sim signoff/primitives.toml mirror --schematic --corner tt``
and ``signoff sim signoff/mirror_study.toml ends --schematic --corner tt
--at vout=0.3,1.1``, in which each output is held by its own source at one
operating point and the current is read from that source. The error of the
second run is computed in Python from the catalog's unit counts. The two
agree within 1 % of the error, so a factor of 2 or a reversed current sense
in either fails. The values below were printed by
``pytest -s tests/test_mirror_bench.py``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Bench sweep
     - Outputs held at 0.3 V and 1.1 V
   * - mirror_n11, mirror_n14
     - 0.8039 %
     - 0.8039 %
   * - mirror_n25
     - 0.7514 %
     - 0.7514 %
   * - mirror_p11, mirror_p14
     - 0.1802 %
     - 0.1802 %
   * - mirror_p25
     - 0.1632 %
     - 0.1632 %

The same test redraws the PMOS mirrors at L 0.4 um, where mirror_p25
reaches 11.99 %, to confirm that err_pct takes the largest mirror when it
is not the first one in the deck.

5 Mismatch
----------

The spread below was printed by ``signoff sim signoff/primitives.toml
mirror --schematic --corner tt --samples 40 --out build/mirror_mismatch``
(schematic netlists, tt, 40 samples with signoff's fixed seeds). Each figure
is the bench's error of one sample, the largest absolute deviation over the
sweep, so it is folded at zero and its sigma is not that of the ratio.
mirror_ratio is not sampled by sign-off.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Sigma
   * - err_n11_pct
     - 0.80 %
     - 8.89 %
     - 1.98 %
   * - err_n14_pct
     - 0.70 %
     - 7.34 %
     - 1.45 %
   * - err_n25_pct
     - 0.66 %
     - 4.27 %
     - 1.03 %
   * - err_p11_pct
     - 0.15 %
     - 2.99 %
     - 0.72 %
   * - err_p14_pct
     - 0.15 %
     - 2.66 %
     - 0.69 %
   * - err_p25_pct
     - 0.14 %
     - 2.25 %
     - 0.59 %
   * - err_pct
     - 1.19 %
     - 8.89 %
     - 1.61 %

No sample exceeds 10 %, but the NMOS 1:1 mirror reaches 8.89 %. The
signed error of mirror_n11 at tt is -0.57 % at 0.3 V and +0.80 % at 1.1 V
(``signoff sim signoff/mirror_study.toml ends --schematic --corner tt
--at vout=0.3,1.1``). Adding a normal spread with the signed sigma of
3.36 % from Section 2 puts about 0.6 % of NMOS 1:1 mirrors above the 10 %
limit. The spread falls as units are added on both sides, as in
mirror_n25.

6 What was not run
------------------

The items below were not run for this datasheet.

- Mismatch on the extracted netlists and at corners other than tt.
- Reference currents other than 50 nA on the sign-off bench. The study
  used 0.475 nA to 52.5 nA only for gm/Id.
- Output resistance, transient response, settling and noise.
- Wire resistance, because the cells are extracted with capacitance only.
- Gradients and other layout-dependent effects, which the interdigitation
  and the dummies are meant to reduce. No simulation here sees them.
