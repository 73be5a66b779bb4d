.. ===========================================================================
.. powersw.rst   Multi-finger power switch
.. ===========================================================================

Multi-finger power switch
=========================

1 Design
--------

The power switch is one sg13_hv_nmos or sg13_hv_pmos device split into
fingers of at most 10 um. All fingers are drawn by one SG13_dev PCell with
shared diffusion, so the strips between the gates alternate between source
and drain. Each strip carries a column of Via1 to its own Metal2 line. The
source lines run down to a Metal2 bus below the row and the drain lines run
up to a Metal2 bus above it, so source and drain are strapped on opposite
sides. Each gate has a contacted poly pad at both ends of the finger. The
two Metal1 gate straps are joined by a Metal1 bar past each outer strip, so
every gate is strapped at both ends. The switch sits inside its own ring:
a closed ptap ring for sg13_hv_nmos and a closed ntap ring in n-well for
sg13_hv_pmos, on the bulk net B.

The ports of every switch cell are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - D
     - Metal2
     - Drain bus, above the row
   * - S
     - Metal2
     - Source bus, below the row
   * - G
     - Metal1
     - Upper gate strap, joined to the lower strap
   * - B
     - Metal1
     - Bulk and guard ring

B is a port of its own, because the well of the D1 pass device follows
max(B, VRECT) through a well switch and is not tied to the source. The
schematic holds one kit device for each finger, so the netlist has no
multiplier.

2 Cells
-------

The switch cells are listed below. The finger counts of the four rectifier
switches come from ``mamris/primitives/sizes.toml``, which ``make sizing``
writes (``doc/sizing.rst``). Areas are those of
``signoff run signoff/primitives.toml -v`` at commit eb21445, and at
commit 2050278 for powersw_d2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Use
     - Type
     - Finger W x L (um)
     - Fingers
     - Total W (um)
     - Area (um2)
   * - powersw_sw2
     - SW2
     - n
     - 10 x 0.45
     - 6
     - 60
     - 137.1
   * - powersw_sw1
     - SW1
     - p
     - 10 x 0.40
     - 14
     - 140
     - 238.7
   * - powersw_d2
     - D2 pass device
     - n
     - 10 x 0.45
     - 22
     - 220
     - 346.4
   * - powersw_d1
     - D1 pass device
     - p
     - 10 x 0.40
     - 15
     - 150
     - 251.2
   * - powersw_small
     - Small switch
     - n
     - 2 x 0.45
     - 2
     - 4
     - 41.7

The switches are extracted with resistance (``parasitics = "rc"``), so
the strap, bus and via resistance is part of every figure on the extracted
netlists.

3 Sizing
--------

SW1 and SW2 carry the transducer current for half a cycle each, and their
gate drive is VRECT. The finger counts of all four rectifier switches come
from the sizing study (``make sizing``, ``doc/sizing.rst`` Sections 2 and
3), which takes the worst on-resistance of one bare 10 um finger over the
fifteen process and temperature points of cornerMOShv. The worst finger at
the switch rows' 1.2 V drive and at the lowest VRECT of the load range
(1.033 V) is given below, from ``make sizing`` at commit 560225c.

.. list-table::
   :header-rows: 1

   * - Type
     - Gate drive (V)
     - Worst point
     - One finger (Ohm)
     - Fingers for 200 Ohm
   * - n
     - 1.200
     - ss, 125 C
     - 730.7
     - 4
   * - n
     - 1.033
     - ss, 125 C
     - 1073.4
     - 6
   * - p
     - 1.200
     - ss, 125 C
     - 1819.6
     - 10
   * - p
     - 1.033
     - ss, -40 C
     - 2615.8
     - 14

The switch rows hold at 1.2 V, but VRECT can fall to 1.033 V at the low end
of the load range. SW2 and SW1 are therefore sized at 1.033 V with 6 and 14
fingers. Note that at 1.033 V the worst PMOS point is ss at -40 C, not ss
at 125 C (design review Q1). The pass devices must carry the 45 uA peak with
no more drop than their diode's preset offset at -40 C, which gave 9 fingers
for D2 and 15 for D1. D2 must also pull B back from -VRECT within the 1 us
of the d2_late rows after a reset edge, which needs 22 fingers
(``doc/sizing.rst``, Section 3). The first landing had 7 and 20 fingers.

4 On-resistance
---------------

The bench ``benches/switch.sp`` forces 45 uA through each switch with the
gate at vdd (for PMOS, source and n-well on vdd and gate on 0) and prints
V/I. The rows switch_ron_n (SW2) and switch_ron_p (SW1) hold each at
200 Ohm or less at vdd 1.2 V. The pass devices and the small switch have
rows without a limit. The figures below are those of
``signoff run signoff/primitives.toml`` on the extracted netlists, in Ohm,
at commit fcac827 for powersw_sw2, powersw_sw1 and powersw_small, at
commit eb21445 for powersw_d1 and at commit 2050278 for powersw_d2 with
22 fingers. The switches that did not change gave the same figures at the
later commits.

.. list-table::
   :header-rows: 1

   * - Corner
     - powersw_sw2
     - powersw_sw1
     - powersw_d2
     - powersw_d1
     - powersw_small
   * - tt
     - 77.35
     - 102.99
     - 21.31
     - 96.11
     - 1169.7
   * - ss_cold
     - 74.78
     - 118.19
     - 20.59
     - 110.28
     - 987.2
   * - ss_hot
     - 122.49
     - 130.09
     - 33.52
     - 121.39
     - 2074.9
   * - ff_cold
     - 51.30
     - 80.36
     - 14.24
     - 75.01
     - 709.4
   * - ff_hot
     - 89.92
     - 95.55
     - 24.73
     - 89.18
     - 1453.0

Both rows are met at every corner, with the worst at ss and 125 C
(122.5 Ohm for SW2 and 130.1 Ohm for SW1). The same bench on the schematic
(``signoff sim signoff/primitives.toml switch --schematic``) gives 121.09 and
129.33 Ohm there, so the extracted wiring adds 1.4 Ohm to SW2 and 0.8 Ohm to
SW1. At a 1.03 V gate drive on the extracted netlists
(``signoff sim signoff/primitives.toml switch --at vdd=1.03``) the worst
figures are 181.2 Ohm for SW2 at ss_hot and 188.8 Ohm for SW1 at ss_cold.

5 Comparison with a bare finger
-------------------------------

``tests/test_switch_ron.py`` compares the switch bench on the schematic with
a second ngspice run of one bare 10 um kit finger at Vds 10 mV
(``benches/switch_bare.sp`` through ``signoff sim`` with
``signoff/sizing_study.toml``), scaled by the finger count. The figures
below were printed by the test at commit eb21445, when the bare finger ran
through a configuration of its own, and again unchanged after the sizing
study took it over, and at commit 2050278 for powersw_d2 with 22 fingers.
They are in Ohm, at vdd 1.2 V. The
test allows 3 %, so a factor of 2 or an exchange of the NMOS and PMOS
switches fails it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Bench at 45 uA
     - Bare finger over fingers
   * - powersw_sw2
     - tt
     - 75.96
     - 76.58
   * - powersw_sw2
     - ss_hot
     - 121.09
     - 121.79
   * - powersw_sw1
     - tt
     - 102.23
     - 102.94
   * - powersw_sw1
     - ss_hot
     - 129.33
     - 129.97
   * - powersw_d2
     - ss_hot
     - 32.86
     - 33.22
   * - powersw_d1
     - ss_hot
     - 120.65
     - 121.30

The bench reads about 0.6 % low because 45 uA gives a drain voltage of 5 to
8 mV instead of 10 mV.

6 Checks and planted fault
--------------------------

Every switch passes DRC, LVS and PEX in ``signoff run``, the ring check and
the pin check. ``tests/test_powersw.py`` reads the gates back from each GDS
as GatPoly over Activ and compares their count and width with the catalog.
The fault switch_w_tenth (``tests/faults/switch_w_tenth.patch``) draws the
fingers of powersw_sw2 at a tenth of their width in the layout generator
only. signoff reports it caught by LVS (60 um in the schematic against 6 um
in the layout).

A finger whose gate is fed from one pad alone still passes LVS, because
the poly of the finger joins its two pads, while its gate resistance rises
about fourfold. The gate pad check (``mamris/checks/gates.py``, ``make
check-gates``) therefore reads every finger of every powersw cell from the
GDS and requires a contact on the poly pad at each end, on Metal1 that
reaches G through metal alone. At commit 39a1bec all 118 pads of the five
switch cells were contacted (sw2 12, sw1 28, d2 44, d1 30, small 4). The
fault gate_pad_bare (``tests/faults/gate_pad_bare.patch``) removes the top
pad contact of the third finger of powersw_sw2, and signoff reports it
caught by the gate pad check.

7 Not covered
-------------

The following was not run for the switches:

- The sf and fs corners and 27 C at ss and ff on the switch cells. The
  sizing study takes the finger counts from a bare finger at all fifteen
  points.
- Gate charge, switching time and shoot-through, which belong to the
  drivers and the dead-time stage of pzctrl.
- The n-well collector ring on VSS around SW2 and D2. It is drawn in the
  rectifier cell and stays in ``signoff/pending`` as
  ``mamris:rings:collector_net``.
- Electromigration of the straps, which carry at most 45 uA here.
