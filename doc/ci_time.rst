.. ===========================================================================
.. ci_time.rst   CPU time of make test on two CPUs
.. ===========================================================================

CI time
=======

1 Replay
--------

CI runs on two cores and must end within 60 minutes. ``make ci-time``
replays ``make test`` under those conditions outside CI and measures each
check and bench on its own (``mamris/study/ci_time.py``). The committed
HEAD is cloned with git into ``build/ci_time/clone``, so uncommitted
changes are not measured. Every step is started in the clone by
``taskset -c A,B`` on the two highest-numbered CPUs that the script may
use, with HOME set to an empty temporary folder, CI=true and
PIP_NO_CACHE_DIR=1 as in ``.ci/run``. Make's own flags are not passed on,
and the clone's ``..`` holds no ``shared/lock``.

The steps below are run in this order, each with its own log in
``build/ci_time/logs``.

.. list-table::
   :header-rows: 1

   * - Step
     - Command in the clone
     - Taken from
   * - Replay
     - ``make test``
     - fixed
   * - Stages
     - ``make venv`` after ``.venv`` is removed, ``make views``,
       ``.venv/bin/python -m pytest -q tests``, ``make checks``
     - fixed, after the recipe of ``make test``
   * - Checks
     - ``signoff run CONFIG --only CHECK --out build/ci_time/...``
     - the ``checks`` keys of the replay's ``build/signoff/NAME/report.json``,
       for every configuration in CONFIGS of the Makefile
   * - Benches
     - ``signoff sim CONFIG BENCH --samples 0``, and
       ``--corner C --samples N`` for every corner list and sample count of a
       sampled row
     - the ``[[bench]]`` tables and ``[[spec]]`` rows of each configuration
       and its included limits

A check that was N/A in the replay is not run alone, because a run that
judges nothing ends in SIGNOFF FAIL. The wall time is taken on the
monotonic clock around the child. The CPU time is the user and system time
of the child and every descendant that it waited for, from ``os.wait4``.
Each log ends with one line in the format below, which the report reads
back.

.. code-block:: text

   ci-time: exit 0, wall 103.00 s, cpu 121.62 s (user 107.44 s, system 14.19 s), cpus 6,7

``build/ci_time/report.rst`` is then written from the logs alone, and
``make ci-time`` ends with a line ``ci-time: PASS`` or ``ci-time: FAIL``.
It fails on any of the conditions below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Example
   * - A planned log is missing
     - ``run.primitives.spec.log is missing``
   * - The last line of a log is no timing line, or is garbled
     - an interrupted step, ``wall x.00 s``, cpu not user plus system
   * - CPU time exceeds twice the wall time by more than 0.1 s
     - a step that was not held to two CPUs
   * - Logs of different commits or CPUs
     - a stale log of an earlier run
   * - A step exits non-zero, except a bench run that exits 1 and whose
       ``spec/values.csv`` holds every row of the bench at every corner,
       ``at`` value and sample that the run was asked for
     - a failed test, SIGNOFF FAIL (exit 1) or ERROR (exit 2), a voided
       ngspice run, a missing or garbled ``values.csv``
   * - A verdict other than PASS or OPEN in the replay, or other than PASS,
       OPEN or PARTIAL in a check run, or not one verdict per run
     - SIGNOFF FAIL printed with exit 0
   * - The replay's ``report.json`` is missing or garbled
     - the replay stopped before ``make signoff``
   * - ``make test`` takes more than 3600 s of wall time
     - 3600.01 s

A bench run (``signoff sim``) exits 1 whenever one of its rows misses its
limit or is not measured. A voided ngspice deck also exits 1, so that exit
is accepted only when the run's ``spec/values.csv`` holds every row of the
bench at every condition that the run was asked for. ``signoff run``
judges the rows.

``python -m mamris.study.ci_time --report-only`` judges the logs of an
earlier run again and rewrites the report.

2 Results
---------

The tables of this section were copied from ``build/ci_time/report.rst``
of ``make ci-time`` at commit 4f8a17b, on CPUs 6 and 7 of an 8-core AMD
EPYC machine, which ended in PASS. To update them, the command is rerun and
the file's tables are copied in place of these. Each table is sorted by CPU
time.

The ``make test`` replay and the stages of ``make test``, each run alone in
the same clone afterwards, are listed below.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall (s)
     - CPU (s)
   * - ``make test``
     - 1296.8
     - 2312.0
   * - ``.venv/bin/python -m pytest -q tests``
     - 143.1
     - 171.8
   * - ``make venv``
     - 28.1
     - 26.8
   * - ``make views``
     - 7.3
     - 7.6
   * - ``make checks``
     - 0.7
     - 0.7

Each check that judged something in the replay was run alone with
``--only``. The last column is the check's wall time in the replay's
``report.json``.

.. list-table::
   :header-rows: 1

   * - Check
     - Wall (s)
     - CPU (s)
     - In the replay (s)
   * - ``signoff run signoff/pzrect.toml --only faults``
     - 2091.8
     - 2118.5
     - 25.7
   * - ``signoff run signoff/pzrect.toml --only spec``
     - 1019.9
     - 1892.2
     - 1040.8
   * - ``signoff run signoff/primitives.toml --only faults``
     - 24.5
     - 40.3
     - 21.5
   * - ``signoff run signoff/primitives.toml --only spec``
     - 15.2
     - 21.6
     - 20.3
   * - ``signoff run signoff/primitives.toml --only drc``
     - 9.0
     - 13.8
     - 15.3
   * - ``signoff run signoff/primitives.toml --only pex``
     - 5.2
     - 9.0
     - 10.3
   * - ``signoff run signoff/primitives.toml --only lvs``
     - 5.1
     - 8.7
     - 10.3

The checks below were N/A in the replay and were not run alone, because
a run that judges nothing ends in SIGNOFF FAIL.

.. list-table::
   :header-rows: 1

   * - Check
     - Reason
   * - primitives lock
     - there is no ../shared/lock, so nothing was compared
   * - primitives lef
     - no block is handed over with a LEF
   * - primitives rebuilt
     - no [[rebuilt]] view is listed
   * - primitives goals
     - no [[goal]] has a bound
   * - pzrect lock
     - there is no ../shared/lock, so nothing was compared
   * - pzrect drc
     - no cell has a layout yet, so no row of spec can be met
   * - pzrect lvs
     - no cell has a layout yet, so no row of spec can be met
   * - pzrect pex
     - no cell has a layout yet, so no row of spec can be met
   * - pzrect lef
     - no cell has a layout yet, so no row of spec can be met
   * - pzrect rebuilt
     - no [[rebuilt]] view is listed
   * - pzrect goals
     - no [[goal]] has a bound

Each bench was simulated alone through ``signoff sim`` at the corners and
sample counts that its rows ask for.

.. list-table::
   :header-rows: 1

   * - Bench run
     - Wall (s)
     - CPU (s)
   * - ``signoff sim signoff/pzrect.toml ctrl --samples 0``
     - 922.1
     - 1736.5
   * - ``signoff sim signoff/pzrect.toml edge --samples 0``
     - 83.5
     - 164.5
   * - ``signoff sim signoff/pzrect.toml adiode --corner tt --samples 40``
     - 53.5
     - 102.4
   * - ``signoff sim signoff/pzrect.toml regulation --samples 0``
     - 7.6
     - 13.8
   * - ``signoff sim signoff/pzrect.toml adiode --samples 0``
     - 7.1
     - 12.5
   * - ``signoff sim signoff/primitives.toml pair --corner tt --samples 40``
     - 6.5
     - 10.8
   * - ``signoff sim signoff/pzrect.toml bias --samples 0``
     - 4.8
     - 8.1
   * - ``signoff sim signoff/primitives.toml switch --samples 0``
     - 5.3
     - 5.5
   * - ``signoff sim signoff/primitives.toml mirror --samples 0``
     - 3.6
     - 4.1
   * - ``signoff sim signoff/primitives.toml pair --samples 0``
     - 2.3
     - 2.9

``make test`` took 1296.8 s of wall time and 2312.0 s of CPU time on two
CPUs, within the limit of 3600 s (60 minutes). The stages and checks run
alone add up to 3349.9 s of wall time and 4311.0 s of CPU time. The bench
runs are a breakdown of the spec checks, not time added to them. The ctrl
bench is the largest part of the pzrect spec check, with 1736.5 s of CPU
time for its ten runs (``doc/pzctrl.rst``, Section 3). Run alone, the
pzrect fault check took 2091.8 s with its CPU time close to its wall time,
against 25.7 s in the replay, so it ran its simulations one at a time
there. That figure is not part of the replay.

3 Not measured
--------------

The figures leave out the items below.

.. list-table::
   :header-rows: 1

   * - Item
     - Reason
   * - ``apt-get update`` and ``apt-get install`` of ``.ci/run``, and its
       tool checks
     - The replay starts at ``make test``.
   * - The lock check
     - N/A in a clone, see Section 2.
   * - The CI runner itself
     - The replay ran on two CPUs of a larger machine, whose other CPUs
       were free to run other work and share its caches and memory.
   * - Processes that leave the process tree
     - ``os.wait4`` counts only descendants that were waited for.

The venv's pip install from PyPI is inside the replay and is measured again
as the stage ``make venv``, without a pip cache. Its time follows the
network and will differ on the CI runner.

4 Rectifier runs
----------------

``signoff/pzrect.toml`` so far holds D1, D2, pzctrl and bias (adiode_hi,
adiode_lo, pzctrl, bias) at schematic level with their adiode, regulation,
edge, bias and ctrl benches and two faults, which the tables of Section 2
include. Its spec check took 1892.2 s of CPU time. The rectifier itself, its
power, held and quiescent benches and their faults are not built yet. DR9 of
``doc/design_review.rst`` books all pzrect simulations within
90 CPU-minutes. Their ``[[bench]]`` tables and rows
will be picked up by ``make ci-time`` from the configurations in CONFIGS
without a change to the script.

5 Bench cost after the third review
-----------------------------------

The third review (R3.2) found the ctrl bench at 75 % of the CPU of
``make test``. Its 200 ns maximum step gave way to a 1 us cap under
ngspice's own step control, and the edge bench lost its 10 ns cap. The
runs below were timed with ``time`` around ``signoff sim`` on a shared
8-core machine, so they compare with each other and not with Section 2.

.. list-table::
   :header-rows: 1

   * - Bench run
     - Commit
     - Runs
     - CPU (s)
     - Per run (s)
   * - ``signoff sim signoff/pzrect.toml ctrl --schematic -j 2``, 200 ns step
     - cd123fd
     - 11
     - 3210.6
     - 291.9
   * - The same, 1 us cap
     - 82cb6d6
     - 11
     - 1873.4
     - 170.3
   * - ``signoff sim signoff/pzrect.toml edge --schematic -j 2``
     - 7743b75
     - 10
     - 48.4
     - 4.8
   * - ``signoff sim signoff/pzrect.toml adiode --schematic -j 2``
     - 7d110e0
     - 45
     - 299.2
     - 6.6

One edge run at ss_hot and 1.4 V took 37.95 s with the 10 ns cap and
6.09 s without it. The ctrl bench is still the largest bench, because the
PWL corners of the gate records set most of its steps. The adiode sweeps
now run from 30 mV of forward drop to 40 mV of reverse drop, 1,401 points
against 601, with ngspice's default tolerances. The tests gained runs of
their own: the ctrl bench once at tt and 1.4 V (``tests/test_ctrl_post.py``,
about 210 s of CPU), the held-state bench (``tests/test_ctrl_static.py``,
about 46 s), the edge copies (``tests/test_edge.py``, 56 s) and 200 pair
samples (``tests/test_pair_sigma.py``, 81 s).

``make ci-time`` was not run again at this landing. The whole of
``.ci/run`` on a clean clone, held to two CPUs with ``taskset``, is given
in Section 6.

6 Clean-clone run on two CPUs
-----------------------------

``.ci/run`` was run once on a fresh clone of commit 7de0fdb, held to CPUs
6 and 7 of the 8-core machine with ``taskset -c 6,7``, with an empty HOME
and CI=true. It passed, with ``SIGNOFF PASS primitives`` and ``SIGNOFF
OPEN pzrect``. The times below were read from its output and from the
wall clock around it.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall (s)
   * - ``.ci/run`` as a whole, apt and venv included
     - 1832
   * - pytest (1128 passed, 5 xfailed)
     - 562.3
   * - ``signoff run signoff/pzrect.toml``, spec check
     - 1084
   * - ``signoff run signoff/pzrect.toml``, faults check
     - 43
   * - ``signoff run signoff/primitives.toml``, faults check
     - 31

The run stayed within the 3600 s of CI with about 1770 s to spare. The
other CPUs of the machine were not idle during it, and this run measured
no CPU time.

The same run was repeated on a fresh clone of commit 2a70408, with the
regulating diodes, the loop bench and the gate_record bench in
``signoff run signoff/pzrect.toml``, again on CPUs 6 and 7 with an empty
HOME and CI=true. It passed with the same two verdict lines. The times
below were read from its output and from ``/usr/bin/time`` around it.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall (s)
   * - ``.ci/run`` as a whole, apt and venv included
     - 1119
   * - pytest (1297 passed, 7 xfailed)
     - 300.6
   * - ``signoff run signoff/pzrect.toml``, spec check
     - 700
   * - ``signoff run signoff/pzrect.toml``, faults check
     - 27
   * - ``signoff run signoff/primitives.toml``, faults check
     - 21

The run is shorter than the one at commit 7de0fdb although it runs more
benches. The load that the other CPUs carried differed between the two
runs and was not measured, so the difference is not attributed to any
change.


7 Power bench of pzrect
-----------------------

The power bench is not in ``signoff run`` yet (``doc/pzrect.rst``,
Section 3), so no CI time is booked for it. Its cost per power point was
measured on single calls of ``signoff sim signoff/power_study.toml power
--schematic --samples 0`` on the 8-core machine with other runs in
parallel, timed with the shell's ``time``. The call at ss_hot and
100 kOhm ran both transients and the post script and took 133.6 s of CPU
(2 min 13.6 s of wall time). That is 3.3 times the 40 s per point that DR9
books, so the 55 power points of the plan would take about 122 CPU-minutes
at the schematic level, over the 90 CPU-minutes of the whole pzrect run
before any extracted netlist, held run or fault re-run. One 10 ms transient
at tt took 21.3 s of CPU with first-order gear and a 10 us step cap (a trial
pzctrl with Schmitt triggers). The ss_hot call used a 20 us cap, and the
other points stopped before their end. The split between the two is not
measured.

Unless the bench becomes much cheaper, the extracted runs cannot all be
afforded. The rows that would have to give way are the 40 mismatch samples
of eff_mismatch and reverse_mismatch (40 of the 55 points), which could run
on the schematic in ``make corners`` outside CI. That decision is open until
the bench runs through.
