.. ===========================================================================
.. pzrect.rst   Datasheet of the piezoelectric rectifier
.. ===========================================================================

pzrect
======

1 Block
-------

pzrect rectifies the current of a piezoelectric transducer into a held
VRECT and clears the transducer capacitance CP at every current reversal
(first document, Section II and Fig. 3). The transducer sits between A and
B. The reset switches SW1 (A to VRECT) and SW2 (A to VSS) hold A, and the
active diodes D1 (B to VRECT) and D2 (VSS to B) serve B. pzctrl clocks the
switches from the end of each diode conduction, and the bias block feeds
every op-amp and the control. The cell is at schematic level. Its netlist is
``build/blocks/pzrect.spice``, written by ``mamris/blocks/pzrect.py`` from
the generators of the sub-blocks, and it holds no ideal element.

The pins are listed below. The probe nets are plain nets of the top cell,
which benches reach as ``v(x.g1)`` and the like.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - A
     - inout
     - Transducer terminal held by SW1 and SW2
   * - B
     - inout
     - Transducer terminal served by D1 and D2, and the SENSE of both
   * - VRECT
     - inout
     - Power path of D1 and SW1, and the sources of D1's input pair
   * - VDD
     - supply
     - Op-amps, control and bias, tied to VRECT above the block
   * - VSS
     - ground
     - D2, SW2 and the substrate
   * - G1, G2, CLK, PCLK, NCLK
     - probe
     - Pass gates, clock and switch gates

The sub-blocks are instantiated once each, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Connection
   * - d1
     - adiode_hi
     - B, VRECT, IBIAS on IB_HI, well NW shared with pzctrl
   * - d2
     - adiode_lo
     - B, VSS, IBIAS on IB_LO
   * - sw1
     - powersw_sw1 (14 x 10 um PMOS)
     - A to VRECT, gate PCLK, n-well on VRECT
   * - sw2
     - powersw_sw2 (6 x 10 um NMOS)
     - A to VSS, gate NCLK
   * - ctrl
     - pzctrl
     - Detectors on G1, G2 and B, IBIAS on IB_CTRL
   * - bias
     - bias
     - ILO, IHI and ICTRL onto the three IBIAS nets

The primitive generators cache one module per parameter set, because the
sub-blocks share mirrors and Hdl21 refuses two modules of one name in one
netlist. The netlists of the sub-blocks are byte-identical before and after
that change.

2 Power bench
-------------

``benches/power.sp`` holds VRECT and VDD with one source that ramps from
0 V over 100 us, and reads the VRECT and VDD pin currents through their own
0 V sources. The transducer is a current of 45 uA at 200 Hz with CP 25 nF
and RP 1 MOhm. It is a cosine, so that the reset edges of the measured
cycle fall at a quarter and three quarters of it, and its amplitude ramps
with the supply. Each run settles for one cycle and measures the next. The
first run holds the switch-level VRECT of the load (1.231, 1.381 and
1.502 V at 80, 100 and 120 kOhm, by a parabola through the three). The
second run holds the VRECT where the line through the first run's current,
with the eq. (3) slope of 2 CP f, meets V/RL. A DC sweep of a copy of each
pass device at a 10 mV drop then gives the off levels of G1 and G2.

``benches/power_post.py`` reads the measured cycle of the second run and
prints the figures below. ``benches/stress.py`` flattens the run's own
netlist from the pzrect instance and reads the binary raw file of the run,
which the post script deletes after use.

.. list-table::
   :header-rows: 1

   * - Figure
     - Computed as
   * - eff_pct, pout_uw
     - Mean of V I into the held source over the cycle, over 20.52 uW
   * - settle_pct
     - That power against V^2/RL, in % of V^2/RL
   * - iq_rect_ua
     - VRECT pin current drawn in the quiet windows, where both gates sit
       at their off level and CLK has stayed at a rail for 50 us
   * - reverse_pct
     - VRECT pin current less that mean, negative part over positive part
   * - resets
     - Changes of side of A against VRECT/2 per cycle
   * - d2_late_us
     - Longest time of B under -0.3 V from 1 us before a reset edge to the
       next edge
   * - release_us
     - The release figure of ``benches/gate_figures.py``, larger of D1 and D2
   * - vmax_v
     - Largest voltage between two terminals of one device of pzrect over
       the cycle

The tests (``tests/test_power_post.py``, ``tests/test_stress.py``) check
each figure on synthetic records with hand values. They include 13.6 uA
pulses over baselines of -300 nA, 260 nA, 220 nA and 40 nA, a known reverse
pulse, records with no quiet window and garbled files, cases just past each
limit, and pickers fed with unequal values in both orders.
``tests/test_pzrect.py`` checks the netlist and that one source holds VRECT
and VDD (DR4).

3 Status of the power bench
---------------------------

The power bench does not yet run through at most points, so it is kept out
of ``signoff run`` and runs in ``make power`` (``signoff/power_study.toml``).
A run that stops is a void run, which signoff reports as an error that no
pending row can cover. The table below gives the result of
``signoff sim signoff/power_study.toml power --schematic --samples 0 --at
rl=80k,100k,120k`` on the working tree of this issue, with the original
pzctrl. The bench runs with first-order gear, ngspice's default reltol and
a step cap of one period.

.. list-table::
   :header-rows: 1

   * - Corner
     - 80 kOhm
     - 100 kOhm
     - 120 kOhm
   * - tt
     - stops at 65 us
     - stops at 5.02 ms
     - stops at 2.59 ms
   * - ss_cold
     - stops at 4.78 ms
     - stops at 53 us
     - runs, first run delivers 9.9 uW
   * - ss_hot
     - runs, first run delivers nothing
     - runs, first run delivers nothing
     - runs, first run delivers nothing
   * - ff_cold
     - stops at 45 us
     - stops at 2.51 ms
     - stops at 43 us
   * - ff_hot
     - stops at 9.90 ms
     - stops at 4.98 ms
     - stops at 5.05 ms

Every stop is a time step too small, mostly at node A. The stops fall on
three kinds of event. The first is the clock edge that pzctrl makes during
the supply ramp (45 us to 65 us), as its filter nodes charge at power-up. The
second is the turn-on of D2 while SW1 holds A at VRECT, and the third a
reset edge.

The runs that do finish give no valid figure. In the first run at ss_hot
and 1.381 V, with that integration, the clock went half a cycle out of
phase and the block delivered nothing (-74 nA net at 100 kOhm). SW1 held A
at VRECT while the current rose on B, so D1's current circulated through
VRECT and SW1 and back to the transducer. The second run then sat at
0.69 V, where the block rectified in the right phase. It is not shown to be
a fault of pzctrl.

A record of pzctrl's inner nodes in that run shows the second flip-flop
loading Q1 at 2.5216 ms, as D2 started to conduct and its clock E2 started
to fall, and not on the rising edge at the end of the conduction. E2
follows the detector filter through the long-channel inverter and two
logic inverters, so it fell slowly (still 0.67 V at 2.5226 ms). CLK was
then cleared at the start of every D2 delivery of the run.

The following were tried on the tt, 100 kOhm run, each through
``signoff sim`` with a copy of the deck, some with the original pzctrl and
some with the Schmitt trigger described below. None ran both transients
through. With breakpoints every 0.5 us through the ramp the first transient
finished and the second stopped at 5.03 ms, after 5 min 57 s of CPU.

- Second-order gear, trapezoidal integration and first-order gear, in
  several combinations with 10 fF on every node and 1 TOhm shunts.
- reltol 1e-4, 2e-3 and 3e-4, vntol 1e-7 to 5e-5, abstol 1e-13 to 1e-10,
  chgtol, gmin 1e-15 and 1e-10, itl4 100, trtol 1, pivtol and pivrel, and
  the KLU solver.
- A maximum step of 1 us to 50 us, and breakpoints every 0.5 us to 2 us
  through the ramp.
- A sine in place of the cosine, a transducer current held at zero through
  the ramp, 2 pF pad capacitance on A and B, and a series resistance of
  1 to 100 Ohm in CP or in the held source.

Partial builds with the original pzctrl narrowed the trouble down. With
pzctrl taken out and the switch gates driven by ideal edges, one transient
went through 6 ms with 10 ns edges and through 10 ms with 100 ns and 1 us
edges, at first-order gear and tt. With pzctrl present but not driving the
switches it went through 6 ms with a 10 us step cap and stopped at a reset
edge at 6.27 ms with a 20 us cap. With pzctrl's own PCLK and NCLK copied
onto the switch gates by ideal sources, it stopped at D2's turn-on at
3.75 ms. The switch-level model of
``mamris/study/swrect.spice`` in the same deck stopped every run at its
own switch edge, so it was taken out of the deck.

A Schmitt trigger in place of the long-channel inverter after each detector
filter was tried against that early load (input stacks 0.3/4 and 0.6/4 um,
feedback devices of the same size, thresholds 0.77 V and 0.40 V at tt and
1.2 V). With it a single 10 ms transient at tt went through once (21.3 s of
CPU), but the ctrl bench then stopped on a time step too small at three of
its ten points (tt and ff_cold at 1.2 V, ff_cold at 1.4 V), so the change
was not kept. The same happened with feedback devices of 8 um and 2 um
length (two and three stopped points of ten).

A flip-flop whose master and slave take CK through a low-threshold and a
high-threshold inverter (0.48 V and 0.68 V at tt and 1.2 V) was also
tried, so that one latch closes before the other opens on a slow edge.
The ctrl bench then ran nine of ten points and stopped at ff_cold, 1.2 V.
At ss_hot, 100 kOhm, with the same integration, the first run still went
out of phase. Q2 again took Q1 at the start of D2's
conduction (2.5211 ms), and at 7.5202 ms Q1 and Q2 both changed at D2's
turn-on with no edge of E1 in the record, whose points lie up to 20 us
apart. The change was not kept. The records of these runs were read at the
recorded points only.

One whole power point that ran through (ss_hot, 100 kOhm) took 133.6 s of
CPU for both transients and the post script, against the 40 s that the plan
books (``doc/ci_time.rst``, Section 7).

4 Efficiency and loss budget
----------------------------

No efficiency of the transistor-level block has been measured, so the
comparison with the switch-level ceiling (92.3, 92.9 and 91.7 % at 80, 100
and 120 kOhm) and with the loss budget of the plan (88.9 % expected at
100 kOhm) is still open. The figures that the sub-block benches give
against the budget at tt and 1.4 V are listed below, each with its run.

.. list-table::
   :header-rows: 1

   * - Loss
     - Budget
     - Sub-block figure
   * - Supply current
     - 270 nA, 1.8 points
     - 42.3 nA (D2), 41.4 nA (D1), 25.0 nA (bias), 14.4 nA (pzctrl), so
       123 nA idle (``signoff run signoff/pzrect.toml`` at fb8c6f2)
   * - Switch conduction
     - 200 Ohm, 0.5 points
     - 77.4 Ohm (SW2) and 103.0 Ohm (SW1) at 1.2 V (``doc/powersw.rst``,
       Section 4)
   * - Diode conduction
     - 15 mV offset, 1.0 point
     - Drop at 45 uA 24.6 mV (D2) and 34.0 mV (D1), turn-off 7.39 mV and
       10.43 mV (``doc/adiode.rst``)

The gate record bench, whose diodes run against a source on A, delivers
98.2 % of the switch-level charge per half cycle at 1.4 V and tt
(``doc/adiode.rst``, Section 13).

5 Not covered
-------------

- Every row of the power bench (eff_*, reverse, vmax, resets, settle,
  model_agree, d2_late, release and the two mismatch rows) and the fault
  offset_inverted stand in ``signoff/pending``.
- The plot of efficiency against RL, the run with the real CL and RL
  (R3.10) and the CPU time of a whole power point wait for a bench that
  runs through.
- The model_dev_pct figure is not computed. The switch-level model must run
  apart from the block, because its ideal switches stopped the shared
  transient.
