.. ===========================================================================
.. pzctrl.rst   Control and bias reference of the rectifier
.. ===========================================================================

Control and bias
================

1 pzctrl
--------

pzctrl clocks the reset switches. A conduction detector on each active
diode sees the end of every delivery, two static D flip-flops turn those
ends into CLK, and a dead-time stage drives the gates of SW1 and SW2 from
CLK so that the two switches are never on together (first document,
Section II.D and Fig. 9). CLK is set by the end of each D1 delivery and
cleared by the end of each D2 delivery. The cell is at schematic level. Its
netlist is ``build/blocks/pzctrl.spice``, written by
``mamris/blocks/pzctrl.py``.

The ports of pzctrl are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - B
     - input
     - Transducer terminal, source of D1's detector
   * - NW
     - input
     - D1's switched n-well (port NW of adiode_hi), well of D1's detector
   * - G1, G2
     - input
     - Pass gates of D1 and D2, seen only by the detectors
   * - VDD, VSS
     - supply
     - Control supply, tied to VRECT above the block, and ground
   * - IBIAS
     - bias
     - Drain of the NMOS reference diode. The bias block feeds 10 nA into
       this pin.
   * - CLK
     - output
     - Clock, high from the end of a D1 delivery to the end of the next D2
       delivery
   * - PCLK
     - output
     - Gate of SW1 (PMOS), low while SW1 is on
   * - NCLK
     - output
     - Gate of SW2 (NMOS), high while SW2 is on

2 Circuit of pzctrl
-------------------

Each detector is one 0.3 um finger of the pass device's own type and
length, 1/500 of D1 and 1/733 of D2. Its source and well are those of the
pass device (B and NW for D1, VSS for D2) and its gate is on G1 or G2. A
quarter of IBIAS (2.5 nA) loads its drain, so the detector output swings
rail to rail once the pass device carries more than about a thousand times
that current, and it follows the pass device's threshold at every corner.
No other gate sees G1 or G2.

A current-starved inverter follows each detector. Both of its sides are
starved by 2.5 nA copies of IBIAS, and its output carries a 6 x 6 um MIM
capacitor, so the output needs about 15 us to reach mid-rail. A conduction
therefore has to start or stop for that long before it counts. The filter
is needed because the active diodes do not hold their gates while they
deliver (Section 5), and because a reset edge kicks the other diode's gate
for some ns. A long-channel inverter (0.3/4 um and 0.6/4 um) follows the
filter node to keep the current low while that node passes mid-rail.

The two flip-flops form a ring. The end of a D1 conduction loads QB2 into
FF1, the end of a D2 conduction loads Q1 into FF2, and CLK is Q1 xor Q2,
taken through a transmission-gate multiplexer. The states run 00, 10, 11,
01, so CLK changes at the first end of each delivery and a second end, such
as the end of the reset conduction that follows, loads the same value
again. From any state the clock falls into step within one cycle.

Each flip-flop is a static master-slave pair of latches, each closed by an
inverter and a transmission gate, so no state rests on stored charge.
Clocked inverters were tried first and left their stacked nodes floating
outside the rails. A 2 x 2 um PMOS capacitor from M2 and from S1 to VDD
presets each flip-flop. Without the presets, the latches settled from a
balanced state during the supply ramp and ngspice stopped there.

The presets set both flip-flops to Q low early in the supply ramp. Once the
bias starts, the D1 filter node charges and clocks FF1, so pzctrl settles
with Q1 high, CLK high and SW1 on (A held at VRECT) until the first D2
delivery ends. In the closed loop the first positive half cycle therefore
circulates through D1, VRECT and SW1 back to the transducer and is not
delivered, and the clock is in step after the first D2 delivery.

The dead-time stage lets each gate move towards its on level only after the
other gate has been sensed at its off level. NCLK is NOR(CLK, PLOW) and
PCLK is NAND(CLK, NLOW) through two driver stages, where PLOW and NLOW are
the inverted PCLK and NCLK after three inverters of 4 um length. The sense
is taken at the driven gate nodes, so the gap holds whatever the load.

The devices of pzctrl are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - W / L (um)
   * - Detectors
     - det1 sg13_hv_pmos, det2 sg13_hv_nmos
     - 0.3 / 0.40, 0.3 / 0.45
   * - Bias split
     - 4 x mirror_n11 on IBIAS, 1 x mirror_p11, 2 PMOS starve devices
     - 5 / 10 units
   * - Filters
     - 2 x cap_cmim
     - 6 x 6
   * - Logic
     - inverters, NAND2, NOR2, transmission gates
     - 0.5 / 0.45 n, 1.0 / 0.40 p
   * - Filter followers and sense chains
     - 2 + 6 inverters
     - 0.3 / 4 n, 0.6 / 4 p
   * - Flip-flop presets
     - 4 x sg13_hv_pmos
     - 2 / 2
   * - Drivers
     - pre-drivers, then NCLK and PCLK stages
     - 1 / 0.45 n, 2 / 0.40 p; 2 / 0.45 n, 4 / 0.40 p (NCLK); 4 / 0.45 n,
       8 / 0.40 p (PCLK)

3 ctrl bench
------------

The ctrl bench (``benches/ctrl.sp``) drives pzctrl with G1, G2 and B as the
active diodes gave them over one transducer cycle at tt, for VDD 1.2 V and
1.4 V. The records come from ``benches/gate_record.sp``, an open-loop
rectifier of adiode_hi and adiode_lo with the full source (45 uA, 25 nF,
1 MOhm) and a source on pin A that flips 5 us after each current zero
crossing. ``mamris/study/gate_records.py`` (``make gate-records``) cuts one
period of that run and writes ``tests/cases/gate_records.inc``. The bench
plays the record back twice after the 100 us supply ramp, scales it with
VDD during the ramp, feeds IBIAS with 10 nA, and loads PCLK and NCLK with
the gates of powersw_sw1 and powersw_sw2.

The post script ``benches/ctrl_post.py`` gives the figures below. Its
off levels are 0.1 VDD for NCLK and 0.9 VDD for PCLK.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - deadtime_ns
     - Smallest gap over all edges from one gate passing its off level to
       the other leaving its off level, positive for break before make
   * - clk_edges
     - CLK crossings of 0.5 VDD in the last 5 ms
   * - clk_droop_mv
     - Largest distance of CLK from its rail between edges, 10 us clear of
       each edge
   * - clk_span_ms
     - Shortest time between CLK edges
   * - gate_edge_ns
     - Longest 10 % to 90 % transition of PCLK or NCLK
   * - iq_ctrl_na
     - Mean current into VDD, IBIAS and the detector's B over the last cycle
   * - clk_lead_ms
     - Time from each CLK edge of the last cycle to the current reversal
       that it should follow (1.9 ms and 4.4 ms in record time), the one
       farthest from its reversal, positive when CLK is early

The bench runs with first-order gear, reltol 1e-4, a 1 us maximum step and
10 fF on every node in place of the wiring, and ngspice takes its step from
the truncation error below that cap. At tt and 1.2 V it stopped with a time
step too small at reltol 1e-3, at a maximum step of 3 us or more, and with
second-order gear, mostly where a filter node crosses mid-rail and clocks a
flip-flop. With trtol 3 in place of the cap the run ended, but FF2 toggled
on the wrong detector edge, which only the lead and span figures showed.
The first version ran with a 200 ns maximum step. The PWL corners of the
records now set most of the steps, some 1,750 per period at 1.2 V.

4 Figures of pzctrl
-------------------

The table below is from ``signoff sim signoff/pzrect.toml ctrl --schematic
--at vdd=1.2,1.4 -j 4`` at commit 5377439, on the schematic, with the gates
of the regulating diodes (``doc/adiode.rst``, Sections 12 and 13). An entry
of none means that ctrl_post.py gave no figure because CLK did not switch
(Section 5). The ss, -40 C row comes from ``signoff run
signoff/pzrect.toml`` at commit fb8c6f2, after ctrl_post.py was changed to
print the figures that exist. Its dead time and gate edge are those of the
gates at start-up, because CLK never switches there.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - iq (nA)
     - Dead time (ns)
     - CLK edges
     - CLK droop (mV)
     - Span (ms)
     - Gate edge (ns)
     - Lead (ms)
   * - tt
     - 1.2 / 1.4
     - 14.22 / 14.37
     - 65.0 / 43.2
     - 2 / 2
     - 0.015 / 0.021
     - 2.481 / 2.483
     - 2.39 / 1.76
     - -0.104 / -0.107
   * - ss, -40 C
     - 1.2 / 1.4
     - 13.40 / 13.39
     - 89.2 / 51.6
     - 0 / 0
     - 0.001 / 0.000
     - none
     - 1.43 / 1.00
     - none
   * - ss, 125 C
     - 1.2 / 1.4
     - 14.74 / 15.09
     - 81.8 / 57.4
     - 2 / 2
     - 0.016 / 0.022
     - 2.489 / 2.491
     - 2.86 / 2.17
     - -0.115 / -0.119
   * - ff, -40 C
     - 1.2 / 1.4
     - 14.22 / 14.38
     - 47.4 / 31.1
     - 2 / 2
     - 0.017 / 0.023
     - 2.481 / 2.483
     - 1.95 / 1.43
     - -0.101 / -0.104
   * - ff, 125 C
     - 1.2 / 1.4
     - 18.83 / 19.97
     - 59.5 / 44.2
     - 2 / 2
     - 0.023 / 0.030
     - 2.499 / 2.499
     - 2.14 / 1.72
     - -0.127 / -0.131

At the eight points with figures the gap is at least 31.1 ns, against the
10 ns of the deadtime row, and at most 82 ns, far below the 2.5 ms half
cycle. The slowest gate transition is 2.86 ns (ss, 125 C, 1.2 V), so the gap
exceeds it about tenfold. CLK holds its rail within 0.03 mV over the 2.4 ms
between edges at ff and 125 C. At ss and -40 C CLK does not switch, so the
row ctrl_edges stands in ``signoff/pending`` as not met there (Section 5). The ctrl bench makes eleven runs, because the
iq_ctrl row asks for tt at 27 C apart from the corner list. On the records
of the previous diodes, at commit 82cb6d6, they took 1873.4 s of CPU
(170.3 s each) against 3210.6 s with the 200 ns step of the first version,
both timed around ``signoff sim`` on a shared 8-core machine.

The supply current is compared with a second bench in
``tests/test_ctrl_static.py``. ``benches/ctrl_static.sp`` holds the
flip-flop states 10, 11 and 01 with both diodes off, then one D2 and one D1
conduction. A DC operating point of pzctrl did not converge, so the states
are held in a transient. At tt and 1.4 V the held states draw 12.51 nA
against 12.5 nA by hand (IBIAS of 10 nA and the 2.5 nA quarter of the PB
diode), and each detector load adds 2.52 nA (D1, from B) and 2.54 nA (D2).
With B past the rails for 27.1 % and 26.5 % of the recorded cycle, that
gives 13.87 nA against the 14.37 nA of the cycle (ratio 1.036). The rest is
current drawn while the cycle switches. The test allows a ratio of 0.97 to
1.15, which a missing 2.5 nA branch (0.90) and a factor of 2 fail. The held
states were printed by ``pytest -s tests/test_ctrl_static.py`` at commit
af86ec4, and the cycle comparison at commit fb8c6f2.

5 Clock timing on the recorded gates
------------------------------------

The records of ``tests/cases/gate_records.inc`` now come from the
regulating diodes (``doc/adiode.rst``, Section 13). Neither gate reverses
while it delivers, so the detectors see one conduction per half cycle. The
CLK edges of the measured cycle are listed below in record time, in which
the current reverses at 1.9 ms and 4.4 ms and pin A flips 5 us later. A
negative lead means that CLK follows the reversal. They come from the run
of Section 4.

.. list-table::
   :header-rows: 1

   * - Run
     - CLK rises (ms)
     - CLK falls (ms)
     - Rise lead (ms)
     - Fall lead (ms)
   * - tt, 1.2 V
     - 2.0043
     - 4.4855
     - -0.1043
     - -0.0855
   * - tt, 1.4 V
     - 2.0074
     - 4.4908
     - -0.1074
     - -0.0908
   * - ss, -40 C, 1.2 V
     - none
     - none
     - none
     - none
   * - ss, -40 C, 1.4 V
     - none
     - none
     - none
     - none
   * - ss, 125 C, 1.2 V
     - 2.0152
     - 4.5043
     - -0.1152
     - -0.1043
   * - ss, 125 C, 1.4 V
     - 2.0187
     - 4.5098
     - -0.1187
     - -0.1098
   * - ff, -40 C, 1.2 V
     - 2.0012
     - 4.4823
     - -0.1012
     - -0.0823
   * - ff, -40 C, 1.4 V
     - 2.0038
     - 4.4871
     - -0.1038
     - -0.0871
   * - ff, 125 C, 1.2 V
     - 2.0267
     - 4.5259
     - -0.1267
     - -0.1259
   * - ff, 125 C, 1.4 V
     - 2.0301
     - 4.5312
     - -0.1301
     - -0.1312

CLK now follows the current reversal by 0.082 ms to 0.131 ms at the eight
points with figures. In the record the diode that delivered also carries
the reset that pin A starts 5 us after the reversal, which is earlier than
the 15 us filter of its detector. The detector therefore stays on through
the reset conduction, and CLK switches once the gate has released, 63 us to
93 us after the edge (``doc/adiode.rst``, Section 13), plus the filter. In
the closed loop pin A flips only after CLK, so this lag belongs to the
playback, not to pzctrl. The previous diodes relaxed while they delivered,
and CLK led the reversal by 0.044 ms to 0.178 ms at commit 82cb6d6.

At ss and -40 C CLK does not switch at all. The record is taken at tt,
where the regulating D2 holds G2 at 0.61 V at 45 uA, while the ss, -40 C
pass device needs 0.64 V for 1 uA (regulation bench). The detector is a
copy of the pass device at the same corner, so with the tt gates it likely
never carries its 2.5 nA load. The previous diodes drove their gates to the
rails, which hid the mismatch of corner and record. The detectors were not
resized: in the closed loop the gates come from diodes of the same corner,
which the held bench of pzrect will measure (issue 19).

6 bias
------

bias is a self-biased subthreshold beta multiplier with its own start-up.
It feeds the three IBIAS inputs through mirror primitives. The netlist is
``build/blocks/bias.spice``, written by ``mamris/blocks/bias.py``.

The ports of bias are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - Supply, tied to VRECT above the block, and ground
   * - ILO
     - bias output
     - Sinks 20 nA from D2's IBIAS (mirror_n14 output)
   * - IHI
     - bias output
     - Sources 20 nA into D1's IBIAS (mirror_p14 output)
   * - ICTRL
     - bias output
     - Sources 10 nA into pzctrl's IBIAS (two mirror_p11 outputs)

7 Circuit of bias
-----------------

Four PMOS diode units share the gate net PG: the inputs of mirror_p14
(IHI), of two mirror_p11 (ICTRL) and of one mirror_p11 whose output feeds
the NMOS diode NG, the input of mirror_n14 (ILO). Each PMOS unit carries
U = 5 nA. MB, sixteen sg13_hv_nmos units of 5/10 um in parallel with their
gates on NG and their bulk on VSS, carries the four units' 4 U through the
degeneration resistor, six rhigh segments of 0.5 x 95 um (1.85 MOhm) in
series. Because MB's bulk stays on VSS, the loop settles where
4 U R = UT ln(K/4) with K = 16, 35.9 mV at 27 C, not n UT ln(K/4).

The start-up watches NG, which charges last because it carries the gates of
21 units. While NG is low, node Z follows VDD through a 10 x 10 um MIM
capacitor and the leakage of a PMOS that is held off, and an NMOS on Z pulls
PG down. Once NG carries U, a 5/10 um copy on NG pulls Z to VSS, and only
leakage is left. A first version sensed the PMOS side and let go before NG
had charged, and the core fell back to zero.

The supply current of the bias is its VDD pin current less the currents it
sources into IHI and ICTRL, which count in the budgets of D1 and pzctrl.
That is MB and the NMOS diode, 5 U.

8 Figures of bias
-----------------

The bias bench (``benches/bias.sp``) ramps VDD from 0 V over 100 us, loads
each output with the IBIAS input it serves in pzrect (three mirror_p11
diodes, three mirror_n11 diodes and one mirror_n11 diode), and averages
over the last 100 us of a 1 ms run. t_start runs from the start of the
ramp until ILO first reaches 90 % of its final value. The table below is
from ``signoff sim signoff/bias_study.toml bias --at vdd=1.2,1.4`` on the
schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - ILO (nA)
     - IHI (nA)
     - ICTRL (nA)
     - iq (nA)
     - t_start (us)
   * - tt
     - 1.2 / 1.4
     - 20.03 / 20.11
     - 20.00 / 20.04
     - 10.00 / 10.02
     - 25.00 / 25.04
     - 67.3 / 58.7
   * - ss, -40 C
     - 1.2 / 1.4
     - 10.60 / 10.66
     - 10.62 / 10.64
     - 5.31 / 5.32
     - 13.27 / 13.30
     - 77.6 / 67.3
   * - ss, 125 C
     - 1.2 / 1.4
     - 26.82 / 26.91
     - 26.75 / 26.81
     - 13.38 / 13.40
     - 33.41 / 33.46
     - 61.6 / 53.6
   * - ff, -40 C
     - 1.2 / 1.4
     - 17.97 / 18.06
     - 17.95 / 18.00
     - 8.98 / 9.00
     - 22.44 / 22.48
     - 68.4 / 59.4
   * - ff, 125 C
     - 1.2 / 1.4
     - 45.45 / 45.60
     - 45.28 / 45.36
     - 22.64 / 22.68
     - 56.55 / 56.63
     - 53.2 / 46.3

The reference starts from the ramp at every corner and at both supplies.
The output currents spread from 0.53 to 2.27 times their tt values over the
corners, because the current follows UT/R and rhigh has a temperature
coefficient of about -2300 ppm/K and its own sheet corners. The outputs keep
their ratios within 0.5 %, and VDD moves them by less than 0.4 % from 1.2 V
to 1.4 V.

``tests/test_bias.py`` compares ILO at tt with UT ln 4 / R = 19.41 nA, R
taken from the kit's rhigh model, within 10 % (ratio 1.036), and runs the
bench once with the start-up removed, which must leave ILO under 1 nA.

t_start is compared with a DC sweep of VDD (``benches/bias_dc.sp``). Swept
up from 0 V, the DC solution stays at zero current at ss_cold and ff_cold,
because at -40 C the start-up's leakage path is weaker than the copy that
releases it, and the capacitor passes no DC. At the warm corners leakage
starts the core in DC even without the start-up. The sweep therefore runs
down from vdd with the reference running and reports the lowest VDD that
keeps ILO at 90 % of its value. That voltage is 0.54 V to 0.785 V, and the
transient start lags the time at which the 100 us ramp reaches it by a
factor of 1.17 to 1.24, or 7.7 us to 12.2 us (67.3 us against 56.3 us at tt
and 1.2 V). The lag is PG following VDD on its gate capacitance, then the
start-up pulling PG, then NG charging the gates of 21 units. The test
requires a factor between 1.0 and 1.4 at tt. These figures were printed by
``signoff sim signoff/bias_study.toml bias bias_dc --schematic --at
vdd=1.2,1.4`` at commit fa82d38. A supply that rises far more slowly than
the benches' ramp is not shown to start the reference at the cold corners,
which stands in ``signoff/pending`` as ``mamris:bias:slow_start``.

9 Supply budget
---------------

The supply currents of the blocks at VDD 1.4 V, 27 C and tt are listed below
against the budget of the plan (Section 4.5).

.. list-table::
   :header-rows: 1

   * - Consumer
     - Budget (nA)
     - Figure (nA)
     - Run
   * - Bias and start-up
     - 60
     - 25.0
     - bias bench
   * - Op-amp of D1
     - 80
     - 41.4
     - regulation bench, idle, VDD and VRECT, commit fb8c6f2
   * - Op-amp of D2
     - 80
     - 42.3 idle, 78.9 at 45 uA
     - regulation bench, commit fb8c6f2
   * - Control
     - 50
     - 14.4
     - ctrl bench, mean over one cycle, commit fb8c6f2
   * - Total
     - 270
     - 123.1 to 159.7
     -

Every block meets its budget at the typical corner. The bias current rises
to 2.27 times its tt value at ff and 125 C, and the op-amps' currents follow
it. The op-amp figures were taken with ideal 20 nA bias currents.

10 Not covered
--------------

The following was not run or not built.

- Layout, DRC, LVS and extraction of pzctrl and bias.
- The ctrl bench with gate records from corners other than tt, and pzctrl
  together with the active diodes in one closed loop (power and held
  benches of pzrect). With the tt records CLK does not switch at ss and
  -40 C (Section 5).
- A brown-out of the bias. After a collapse with VDD up, only leakage lifts
  Z again, which takes seconds at 27 C and longer when cold.
- Mismatch of pzctrl and bias.
- The D1 detector sees B at up to 2.8 V at the positive reset edge with its
  gate at VDD, so its drain DP1 follows B there. Its well NW follows B, so
  no junction is forward-biased, but the starved inverter then has
  2.8 V on its gates.
