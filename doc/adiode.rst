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

The adiode bench (``benches/adiode.sp``) sweeps B in DC from -20 mV to
+10 mV in 0.05 mV steps, with 20 nA drawn out of IBIAS. The post script
``benches/adiode_post.py`` reads the sweep and reports vos_lo_mv, the value
of VSS - VB where the current at the B pin falls through 100 nA,
interpolated between the two points around it. That current includes the
input branch of about 6.7 nA. A positive figure means that D2 turns off
before the current reverses. The figures below were printed by
``signoff run signoff/pzrect.toml`` on the schematic at commit 2050278.

.. list-table::
   :header-rows: 1

   * - Corner
     - vos_lo_mv
     - Wide-side drain (V)
     - Narrow-side drain X (V)
   * - tt
     - 7.10
     - 0.380
     - 0.925
   * - ss_cold
     - 5.65
     - 0.527
     - 0.777
   * - ss_hot
     - 9.25
     - 0.243
     - 1.097
   * - ff_cold
     - 5.50
     - 0.436
     - 0.893
   * - ff_hot
     - 8.90
     - 0.157
     - 1.201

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
``pytest -s tests/test_adiode.py`` at commit 2050278. The test allows 1 mV.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - UT ln(8/6) at 27 C
     - 7.441 mV
   * - VD2 - VD1 at turn-off
     - 0.925 - 0.380 = 0.545 V
   * - Second figure, 7.441 - 0.70 x 0.545
     - 7.059 mV
   * - vos_lo_mv
     - 7.100 mV

The planted fault offset_lo_inverted (``tests/faults/offset_lo_inverted.patch``)
swaps the two sides of the pair in the generator. signoff reports it caught
by row offset_lo.

4 Regulation and supply current
-------------------------------

The regulation bench (``benches/regulation.sp``) pulls 45 uA and 1 uA out of
B into a node 1 V below VSS, so that D2 must supply them, and holds one
more instance idle with B at +50 mV. The conduction detector of pzctrl is
sized from the range of G2 below, and the supply current includes the
20 nA of IBIAS. The figures come from the same run as Section 3.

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
46.7 nA at every corner (46.69 nA to 46.75 nA, row iq_lo_on_corners at
commit 2050278 and the next). In regulation at 45 uA, B sits
7.11 mV below VSS at tt, the same as the turn-off voltage, so the pass
device does not limit the drop at the peak current.

5 Reset edge
------------

The edge bench (``benches/edge.sp``) charges CP (25 nF) to VBA = -VRECT with
B held at VSS, as at the end of a D2 delivery, after VDD and VRECT have
ramped up over 100 us. A then falls from VRECT to VSS in 10 ns, which is a
bench-only ideal switch, and B follows to about -VRECT. The bench reports
d2_late_us, the time that B stays below -0.3 V, from an integrator of that
condition. The own row edge_d2_late holds it to 1 us, the limit of the
locked rows d2_late and d2_late_held. The figures below come from the same
run as Section 3, in us.

.. list-table::
   :header-rows: 1

   * - Corner
     - VRECT 1.2 V
     - VRECT 1.4 V
   * - tt
     - 0.554
     - 0.512
   * - ss_cold
     - 0.539
     - 0.494
   * - ss_hot
     - 0.775
     - 0.707
   * - ff_cold
     - 0.408
     - 0.394
   * - ff_hot
     - 0.624
     - 0.585

G2 reaches 0.7 V within 16 ns of the start of the 10 ns edge at tt and
ss_hot, at both drives. That was read once at commit 2050278 from a
measure statement added to a working copy of the edge bench, which is not
committed. The time is therefore that of the pass device pulling 30 nC out
of CP. With the 9 fingers of the conduction rule
it was 1.88 us at ss_hot and 1.2 V, which led to the reset-edge rule of the
sizing study (``doc/sizing.rst``, Section 3). ``tests/test_adiode.py``
compares the bench at ss_hot and 1.2 V with the one-finger takeover of the
sizing study over 22 fingers, 0.775 us against 0.784 us, within 10 %.

Note that the bench steps A ideally. In the rectifier SW2 moves A at its own
current, so B falls less far and D2 has less to do. The locked rows on the
power and held benches measure that case once pzrect exists.

6 Not covered
-------------

The items below were not run for D2.

- The layout. The rows hold the schematic and stand in ``signoff/pending``.
- Loop stability in regulation, with the transducer and CP as the load.
  The op-amp has two high-impedance nodes (X and G2) in front of the
  integrating CP, so its phase margin must be shown by a transient with the
  source running, which the power and held benches of pzrect will do.
- Mismatch at corners other than tt, and on the extracted netlist.
- The turn-off delay at the end of a delivery and the reverse charge it
  lets through, which the reverse row of pzrect measures.
- A D1 section. adiode_hi comes with the next issue, and the adiode bench
  is laid out to take it.
