.. ===========================================================================
.. adiode.rst   Active diodes of the rectifier
.. ===========================================================================

Active diodes
=============

1 D2 (adiode_lo)
----------------

D2 is the ground-side active diode. It conducts from VSS to B through an
sg13_hv_nmos pass device whenever B falls more than its preset offset below
VSS, and it turns off before the current reverses. The pass device is driven
by a ground-compatible op-amp whose input transistors take the signal at
their sources (first document, Fig. 8b), so B may swing below VSS and up to
2 VRECT without a second supply. The cell is at schematic level. Its
netlist is ``build/blocks/adiode_lo.spice``, written by
``mamris/blocks/adiode.py`` from the primitives' own modules.

The ports of adiode_lo are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - B
     - inout
     - Transducer terminal, drain of the pass device and source of the
       narrow input side
   * - VSS
     - ground
     - Source of the pass device, source of the wide input side, substrate
   * - VDD
     - supply
     - Op-amp supply, tied to VRECT above the block
   * - IBIAS
     - bias
     - Drain of the PMOS reference diode. The bias block must draw 20 nA
       out of this pin. The benches draw it with a current source.
   * - G2
     - output
     - Pass gate, sensed by the conduction detector of pzctrl

No control input is needed. The reset-edge bench of Section 5 shows the
turn-on well inside 1 us without adaptive bias or a reset-assist pulse,
because the turn-on edge is not bias-limited (Section 2).

2 Circuit
---------

The input pair pair_d2 has its wide side (8 fingers) on VSS and
diode-connected, and its narrow side (6 fingers) with its source on B and
its drain on the output node X. Both sides are loaded with equal PMOS
currents. With equal currents through unequal widths, the narrow side
balances its load once VB is UT ln(8/6) below VSS (7.44 mV at 27 C). When B
falls further, X falls. A common-source PMOS with its gate on X then pulls
G2 up against an NMOS sink. When B rises past the trip point, X returns to
VDD, the stage turns off and the sink discharges G2.

The bias chain starts at IBIAS. Three mirror_p11 cells share the reference
node, so the 20 nA drawn out of IBIAS splits over their three diodes and
each output carries about 6.7 nA. Two outputs load the two pair sides. The
third feeds the diode of a mirror_n11, whose output is the sink on G2.

At the negative reset edge B jumps to about -VRECT. The narrow input device
then sees a gate-to-source voltage of more than 1.5 V and pulls X down
within a few ns, and the output PMOS drives G2 to VDD with its full
overdrive. The turn-on is therefore not limited by the nanoamp bias. The
turn-off runs at the sink current of 6.7 nA into about 0.6 pF of pass gate,
about 11 mV per us, which follows the slow fall of the transducer current at
the end of a delivery.

The devices of adiode_lo are listed below. The sizes of the pair and the
pass device come from the sizing study (``doc/sizing.rst``).

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell or device
     - Size
     - Function
   * - pair
     - pair_d2
     - 8:6 fingers of 4 x 4 um, sg13_hv_nmos
     - Source-input pair, wide side diode-connected on VSS
   * - load1, load2
     - mirror_p11
     - 5 x 10 um units, sg13_hv_pmos
     - Equal loads of the two pair sides
   * - bias
     - mirror_p11
     - 5 x 10 um units, sg13_hv_pmos
     - Current into the sink's diode
   * - sink
     - mirror_n11
     - 5 x 10 um units, sg13_hv_nmos
     - Pull-down of G2
   * - stage
     - sg13_hv_pmos
     - 4 x 1 um
     - Common-source output stage
   * - pass
     - powersw_d2
     - 22 fingers of 10 x 0.45 um
     - Pass device from VSS to B

3 Turn-off voltage
------------------

The adiode bench (``benches/adiode.sp``) sweeps B in DC from 30 mV of
forward drop through zero to 40 mV of reverse drop, in 0.05 mV steps, with
20 nA drawn out of IBIAS. The post script ``benches/adiode_post.py`` reads
the B pin current and the pin voltage VSS - VB and reports vos_lo_mv, the
pin voltage after which the current stays within 100 nA of zero,
interpolated at the edge of that band. That current includes the input
branch of about 6.7 nA. The figure is positive when D2 turns off before the
current reverses and negative when reverse current flows first. A diode
that still conducts at the reverse end of the sweep, or whose forward
current never passes 10 uA, reports the reverse end, -40 mV. The drain
voltages are those of the last point outside the band. The figures below
were printed by ``signoff sim signoff/pzrect.toml adiode --schematic -j 2``
at commit 7d110e0. The sweeps took 292 s of CPU for the five corners and
40 samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - vos_lo_mv
     - Wide-side drain (V)
     - Narrow-side drain X (V)
   * - tt
     - 7.10
     - 0.380
     - 0.856
   * - ss_cold
     - 5.65
     - 0.527
     - 0.706
   * - ss_hot
     - 9.25
     - 0.243
     - 1.038
   * - ff_cold
     - 5.50
     - 0.436
     - 0.823
   * - ff_hot
     - 8.90
     - 0.157
     - 1.151

The row offset_lo (at least 1 mV at every corner) is met on the schematic
with 5.50 mV at ff_cold. Over 40 mismatch samples at tt, offset_lo_mismatch
gives 3.85 mV to 8.60 mV, a mean of 7.09 mV and a sigma of 0.92 mV, so the
row is met as well. The sizing study took 1.30 mV of sigma for the whole
amplifier, without the division by the slope factor. Both rows stand in
``signoff/pending`` until adiode_lo has a layout.

The offset is compared with a second figure in ``tests/test_adiode.py``:
the bare pair's UT ln(W1/W2) plus the shift that the drain imbalance puts on
the pair. The bare pair bench (``benches/pair.sp`` with its drains stepped)
moves by -0.680 mV per volt of VD2 - VD1, and the plan states 0.70 mV per
volt. At tt and 27 C the values below were printed by
``pytest -s tests/test_adiode.py`` at commit 7d110e0. The test allows 1 mV.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - UT ln(8/6) at 27 C
     - 7.441 mV
   * - VD2 - VD1 at turn-off
     - 0.856 - 0.380 = 0.476 V
   * - Second figure, 7.441 - 0.70 x 0.476
     - 7.108 mV
   * - vos_lo_mv
     - 7.100 mV

The planted fault offset_lo_inverted (``tests/faults/offset_lo_inverted.patch``)
swaps the two sides of the pair in the generator. On that netlist the
bench reads -7.85 mV at tt, so reverse current flows before D2 turns off,
and signoff reports the fault caught by row offset_lo. With the pass gates
of both diodes tied off, both figures read the reverse end, -40 mV, and
fail their rows (``tests/test_adiode.py``, at commit 7d110e0).

4 Regulation and supply current
-------------------------------

The regulation bench (``benches/regulation.sp``) pulls 45 uA and 1 uA out of
B into a node 1 V below VSS, so that D2 must supply them, and holds one
more instance idle with B at +50 mV. The conduction detector of pzctrl is
sized from the range of G2 below, and the supply current includes the
20 nA of IBIAS. The figures were printed by ``signoff run
signoff/pzrect.toml`` at commit 72df3e9. Neither the bench nor adiode_lo
has changed since.

.. list-table::
   :header-rows: 1

   * - Corner
     - G2 at 45 uA (V)
     - G2 at 1 uA (V)
     - Supply, idle (nA)
   * - tt
     - 0.716
     - 0.514
     - 34.1
   * - ss_cold
     - 0.829
     - 0.650
     - 33.8
   * - ss_hot
     - 0.721
     - 0.465
     - 34.6
   * - ff_cold
     - 0.685
     - 0.510
     - 33.8
   * - ff_hot
     - 0.577
     - 0.323
     - 34.7

At VDD 1.4 V and 27 C, D2 draws 34.1 nA idle and 46.7 nA while it conducts
45 uA, against its budget of 80 nA. While it conducts 45 uA it draws
46.7 nA at every corner (46.69 nA to 46.75 nA, row iq_lo_on_corners). In regulation at 45 uA, B sits
7.11 mV below VSS at tt, the same as the turn-off voltage, so the pass
device does not limit the drop at the peak current.

The supply currents are compared with the mirror plan in
``tests/test_adiode.py``. Each of the three 1:1 mirrors on IBIAS takes a
third of the 20 nA, and every output branch that conducts draws that third
again. Idle, G and the sink's input conduct, and X sits at VDD with the
stage off, which gives 33.33 nA against 34.09 nA. At 45 uA X and the stage
conduct as well, 46.67 nA against 46.70 nA. The test allows half a branch,
3.3 nA, so a missing or extra branch and any factor of 2 fail. These were
printed by ``pytest -s tests/test_adiode.py`` at commit 7d110e0.

5 Reset edge
------------

The edge bench (``benches/edge.sp``) charges CP (25 nF) to VBA = -VRECT with
B held at VSS by a 10 mS clamp, as at the end of a D2 delivery, after VDD
and VRECT have ramped up over 100 us. The clamp fades out just before the
edge. A then falls from VRECT to VSS in 10 ns, which is a bench-only ideal
switch, and B follows to about -VRECT. The bench reports d2_late_us, the
time that B stays below -0.3 V, summed over the time steps with each
crossing interpolated. The own row edge_d2_late holds it to 1 us, the limit
of the locked rows d2_late and d2_late_held. Because a deck whose edge never
happens would read 0 us, the own row edge_b_fall requires B to fall at least
0.6 V below VSS, half the lowest VRECT. Holding B within 0.6 V of VSS would
take 25 nF x 0.6 V in 10 ns, some 1.5 A, so only a deck without its edge
fails that row (``tests/test_edge.py``). The figures below were printed by
``signoff sim signoff/pzrect.toml edge --schematic -j 2`` at commit 7743b75.

.. list-table::
   :header-rows: 1

   * - Corner
     - d2_late, 1.2 V (us)
     - d2_late, 1.4 V (us)
     - Lowest B, 1.2 V (V)
     - Lowest B, 1.4 V (V)
   * - tt
     - 0.562
     - 0.521
     - -1.197
     - -1.394
   * - ss_cold
     - 0.548
     - 0.505
     - -1.197
     - -1.393
   * - ss_hot
     - 0.786
     - 0.714
     - -1.198
     - -1.396
   * - ff_cold
     - 0.421
     - 0.399
     - -1.195
     - -1.390
   * - ff_hot
     - 0.635
     - 0.591
     - -1.197
     - -1.395

The time is that of the pass device pulling about 30 nC out of CP. With
the 9 fingers of the conduction rule it was 1.88 us at ss_hot and 1.2 V,
which led to the reset-edge rule of the sizing study (``doc/sizing.rst``,
Section 3). ``tests/test_adiode.py`` compares the bench at ss_hot and 1.2 V
with the one-finger takeover of the sizing study over 22 fingers, 0.786 us
against 0.784 us, within 10 %.

Note that the bench steps A ideally. In the rectifier SW2 moves A at its own
current, so B falls less far and D2 has less to do. The locked rows on the
power and held benches measure that case once pzrect exists.

6 D1 (adiode_hi)
----------------

D1 is the supply-side active diode. It conducts from B to VRECT through an
sg13_hv_pmos pass device whenever B rises more than its preset offset above
VRECT, and it turns off before the current reverses. Its op-amp is the
mirror image of D2's, compatible with VDD (first document, Fig. 8a). B rises
to about 2 VRECT at every positive reset, so the pass device's n-well is
switched to the higher of B and VRECT. The netlist is
``build/blocks/adiode_hi.spice``.

The ports of adiode_hi are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - B
     - inout
     - Transducer terminal, source of the pass device and of the narrow
       input side
   * - VRECT
     - inout
     - Output, drain of the pass device and source of the wide input side
   * - VDD
     - supply
     - Op-amp supply and well of the input pair, tied to VRECT above the
       block
   * - VSS
     - ground
     - Sources of the NMOS loads and of the output stage, substrate
   * - IBIAS
     - bias
     - Drain of the NMOS reference diode. The bias block must push 20 nA
       into this pin. The benches feed it from VDD.
   * - G1
     - output
     - Pass gate, sensed by the conduction detector of pzctrl
   * - NW
     - output
     - Switched n-well of the pass device, which the conduction detector
       of pzctrl shares

No control input is needed, for the reason given for D2.

7 Circuit of D1
---------------

The input pair pair_d1 (6:4 fingers of 2 x 2 um, sg13_hv_pmos) has its
wide side on VRECT and diode-connected, and its narrow side with its source
on B and its drain on X. Three mirror_n11 cells share the IBIAS diode and
load both sides with equal currents of about 6.7 nA, and the third output
feeds a mirror_p11 that pulls G1 up to VDD. When VB - VRECT passes
UT ln(6/4) (10.49 mV at 27 C), X rises and a common-source NMOS (4 x 1 um)
pulls G1 down. The pass device is powersw_d1 (15 fingers of 10 x 0.40 um).

The input pair's own n-well is tied to VDD, which is fixed, because the
offset is UT ln(W1/W2) only while both sides see the same well potential. A
switched well would float near the turn-off point, where it matters. Note
that the narrow side's p+ source on B is then forward-biased against its
well while B sits above VDD at a reset. That junction is 4 fingers of
2 um and lasts only until D1 has cleared CP, but its charge reaches the
substrate and no simulation here counts it.

8 Well of D1
------------

The n-well of the pass device (net NW) is held at the higher of B and VRECT
by the elements below.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Function
   * - well_b
     - sg13_hv_pmos, gate G1
     - 4 x 0.4 um
     - Joins NW to B while D1 conducts
   * - well_r
     - sg13_hv_pmos, gate B
     - 4 x 0.4 um
     - Joins NW to VRECT once B is a threshold below VRECT
   * - well_keep
     - sg13_hv_pmos, gate VSS
     - 0.3 x 10 um
     - Holds NW on VRECT near the turn-off point, where both switches are
       off
   * - well_cap
     - cap_cmim
     - 26 x 26 um
     - Carries NW along with B at a fast edge

The keeper was added because, without it, the well floated down at ff and
-40 C until the pass device's p+ junctions carried its leakage, and D1 did
not conduct at 20 mV across it. The capacitor was added because the well is
coupled to B and VRECT alike through the pass device's own junctions, so at
a 10 ns edge it followed only about half of B's step before well_b turned
on. With the capacitor the lag stays under 99 mV (Section 11).

9 Turn-off voltage of D1
------------------------

The adiode bench sweeps VB - VRECT from 30 mV of forward drop to 40 mV of
reverse drop with VRECT held at vdd, and the post script reports vos_hi_mv
by the rule of Section 3. The figures below come from the same run as
Section 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - vos_hi_mv
   * - tt
     - 10.35
   * - ss_cold
     - 8.15
   * - ss_hot
     - 13.55
   * - ff_cold
     - 8.05
   * - ff_hot
     - 13.40

The row offset_hi is met on the schematic with 8.05 mV at ff_cold. Over 40
mismatch samples at tt, offset_hi_mismatch gives 7.55 mV to 13.30 mV, a
mean of 10.26 mV and a sigma of 1.45 mV, so the row is met as well. The
sizing study took 2.01 mV of sigma. The NMOS load mirror gives most of it.

``tests/test_adiode.py`` compares vos_hi_mv at tt and 27 C with the bare
pair's UT ln(6/4) = 10.487 mV less 0.70 mV per volt of source-to-drain
imbalance. The narrow side's drain sits at 0.491 V and the wide side's at
0.916 V, which gives 10.190 mV against 10.350 mV, within the test's 1 mV.
The coefficient was measured on the NMOS bare pair only, so it is used here
as an estimate for the PMOS pair. The planted fault offset_hi_inverted
swaps the two sides of D1's pair in the generator. On that netlist the
bench reads -10.85 mV at tt, and signoff reports the fault caught by row
offset_hi.

10 Regulation and supply current of D1
--------------------------------------

The regulation bench pushes 45 uA and 1 uA into B from a node 1 V above
VRECT, so that D1 must carry them into VRECT, and holds one more instance
idle with B 50 mV below VRECT. The idle supply current counts the VDD and
VRECT pins and the 20 nA of IBIAS, which the bench feeds from VDD. While D1
conducts, the VRECT pin carries the pass current, so only the VDD pin is
given. The figures come from the run of Section 4. The same comparison
with the mirror plan gives 33.33 nA against 33.39 nA idle and 33.38 nA
from VDD at 45 uA (the pull-up's input and its copy, which the stage
sinks).

.. list-table::
   :header-rows: 1

   * - Corner
     - G1 at 45 uA (V)
     - G1 at 1 uA (V)
     - Supply, idle (nA)
     - VDD at 45 uA (nA)
   * - tt
     - 0.549
     - 0.901
     - 33.4
     - 33.4
   * - ss_cold
     - 0.389
     - 0.747
     - 33.4
     - 33.4
   * - ss_hot
     - 0.592
     - 0.990
     - 34.5
     - 33.4
   * - ff_cold
     - 0.547
     - 0.882
     - 33.4
     - 33.4
   * - ff_hot
     - 0.741
     - 1.121
     - 43.6
     - 33.4

At VDD 1.4 V and 27 C, D1 draws 33.4 nA idle, against its budget of 80 nA.
While it conducts, the wide input side adds about 6.7 nA from VRECT to the
VDD figure. The idle figure rises to 43.6 nA at ff and 125 C, mostly
through the leakage of the well elements.

11 Positive reset edge
----------------------

The edge bench holds a second CP with VBA = VRECT and B at VRECT, as at the
end of a D1 delivery. A then rises from VSS to VRECT in 10 ns and B follows
to about 2 VRECT (2.40 V and 2.80 V). The bench reports the figures below.
Own rows hold d1_on_us to 1 us, well_lag_mv to 300 mV and b_e_rise_v to at
least 0.6 V, for the reason given in Section 5.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - d1_on_us
     - First time after the edge with B above VRECT and more than 100 uA
       into VRECT
   * - well_lag_mv
     - Largest value after the edge of max(VB, VRECT) less the well NW
   * - b_e_rise_v
     - Highest B less the held VRECT

While A rises, the rising well pushes up to 12 uA into VRECT through the
pass device's own capacitance even with its gate tied to B, which an
earlier 10 uA level counted as conduction. The 100 uA level sits well above
that current. D1 itself carries some mA by the end of the edge. The
figures were printed by the same run as Section 5.

.. list-table::
   :header-rows: 1

   * - Corner
     - d1_on, 1.2 V (ns)
     - d1_on, 1.4 V (ns)
     - Well lag, 1.2 V (mV)
     - Well lag, 1.4 V (mV)
   * - tt
     - 5.6
     - 5.1
     - 91.1
     - 95.4
   * - ss_cold
     - 5.2
     - 4.7
     - 87.1
     - 91.2
   * - ss_hot
     - 6.4
     - 5.7
     - 92.8
     - 97.7
   * - ff_cold
     - 5.0
     - 4.5
     - 89.9
     - 94.2
   * - ff_hot
     - 6.2
     - 5.5
     - 93.8
     - 98.5

B rises 1.197 V to 1.398 V above VRECT. G1 rests at VDD while D1 is off, so
D1 conducts once B has passed VRECT by about one PMOS threshold, and the op-amp
pulls G1 to VSS a few ns later. ``tests/test_edge.py`` holds d1_on at tt
between 10 ns x |VT| / VRECT for |VT| of 0.45 V and 0.85 V. A copy of
adiode_hi with the pass gate tied to B fails the row at ss_hot and 1.4 V,
and copies that hold the gate on B until 0.95 us and 1.05 us after the edge
read 0.95 us and 1.05 us, on either side of the limit. A copy with the pass
gate on VRECT does not fail the row, because that gate is 1.4 V below B
after the edge and the pass device conducts as a diode. That case stays in
the test as an expected failure.

The well lag is compared with a second simulation. On a copy of adiode_hi
with the pass device, well_b and the keeper tied off, the well follows B by
capacitance alone, and an AC run (``benches/well_divider.sp``) at nine
levels of B from VRECT to 2 VRECT gives the lag that this divider leaves at
the end of the rise. At tt and 1.4 V the edge bench on that copy gave
52.89 mV against 52.20 mV from the AC runs (``tests/test_edge.py``, within
10 %, at commit b3e70a8). On the real cell the lag is about 1.8 times
larger, because it grows fastest while G1 falls and well_b is not yet on,
so the comparison checks how the figure is taken, not its value on the
real cell.

12 Not covered
--------------

The items below were not run for D1 and D2.

- The layout. The rows hold the schematic and stand in ``signoff/pending``.
- Loop stability in regulation, with the transducer and CP as the load.
  Both diodes relax while they deliver (``doc/pzctrl.rst``, Section 5).
  The loop-gain bench and its rows come with the next issue and stand in
  ``signoff/pending`` as ``mamris:stability:adiode_delivery``.
- The substrate charge of the forward-biased junctions at the reset edges,
  which the models return to the bulk terminals (Sections 7 and 8).
- Mismatch at corners other than tt, and on the extracted netlist.
- The turn-off delay at the end of a delivery and the reverse charge it
  lets through, which the reverse row of pzrect measures.
