# MAMRIS

MAMRIS is a self-powered rectifier for a piezoelectric transducer with
automatic capacitor reset, drawn on IHP SG13G2 with the 3.3 V devices
sg13_hv_nmos and sg13_hv_pmos only. Two reset switches hold one transducer
terminal, two op-amp active diodes with a preset offset serve the other, and
a flip-flop clock with dead time flips the switches at each current reversal,
following the self-powered rectifier with automatic capacitor reset (first
document, Section II). The source is the transducer of the CMOS full-bridge
rectifier with a switch (second document, Section II).

The block is built from layout primitives that are signed off on their own.
Every cell is generated from Python: Hdl21 writes the schematic netlist and
KLayout writes the layout from the kit's SG13_dev PCells.

## 1 Set-up

Two commands do all the set-up and work on a fresh machine, from the
project's root.

| Command | Result |
|---|---|
| `make` | Builds the venv, every netlist, layout and view, runs the own layout checks and `signoff run` on every configuration |
| `make test` | Runs the tests, then the same checks and sign-off |

Both need the machine image's tools of Section 2 and the Debian packages
python3-venv, make and patch. `.ci/run` installs those packages, calls
`make test`, prints `signoff/pending` and fails on SIGNOFF FAIL or SIGNOFF
ERROR. Two studies of `doc/pair.rst` are not run by CI: `make pair-study`
reruns the mismatch study of the input pair through `signoff sim` with
`signoff/pair_study.toml`, which is no sign-off configuration, and
`make coupling` extracts the pairs and prints their port-to-port
capacitance.

`make ci-time` is not run by CI either. It clones the committed HEAD into
`build/ci_time`, replays `make test` there on two CPUs with an empty HOME,
then times each stage of `make test`, each sign-off check and each bench on
its own. It writes the wall and CPU time of every step to
`build/ci_time/report.rst` and ends in PASS only when every step passed
and the replay stayed within CI's 60 minutes (`doc/ci_time.rst`).

`signoff/pzrect.toml` signs off the rectifier's blocks as they are built.
Blocks without a layout yet (adiode_lo, adiode_hi, pzctrl, bias and the
top cell pzrect so far) are written to `build/blocks/`, and their rows hold
the schematic (`doc/adiode.rst`, `doc/pzctrl.rst`, `doc/pzrect.rst`). The tests of these blocks run their
benches, and the second benches that check their figures (`bias_dc`,
`ctrl_static` and `well_divider`), through `signoff sim` with
`signoff/adiode_study.toml`, `signoff/bias_study.toml`,
`signoff/ctrl_study.toml`, `signoff/deadtime_study.toml`,
`signoff/edge_study.toml`, `signoff/gate_record_study.toml`,
`signoff/loop_study.toml` and `signoff/loop_step_study.toml`, none of
which is a sign-off configuration.

The power bench of pzrect (`benches/power.sp`) does not yet run through at
most corners, and a run that stops would void the sign-off, so it is kept
out of `signoff run`. `make power` runs it at every corner and at 80, 100
and 120 kOhm through `signoff sim` with `signoff/power_study.toml`, which is
no sign-off configuration (`doc/pzrect.rst`, Section 3). CI does not run
that target, and the power rows stand in `signoff/pending`.

The loop bench breaks each active diode's loop at its SENSE pin and gives
its phase and gain margins (`doc/adiode.rst`, Section 12). `make loop-plot`
reruns it at the worst corner and redraws the committed Bode figure
`doc/adiode_loop.png` with matplotlib. CI does not run that target.

The ctrl bench drives pzctrl with G1, G2 and B as the active diodes gave
them over one transducer cycle. `make gate-records` reruns that record
through `signoff sim` and rewrites `tests/cases/gate_records.inc`, a
generated file that CI reads but does not remake.

`make sizing` evaluates eqs. (1) to (8) of the first document for the
source, runs the kit figures it needs through `signoff sim` with
`signoff/sizing_study.toml`, and rewrites `mamris/primitives/sizes.toml`,
the generated file of rectifier sizes that the catalog reads
(`doc/sizing.rst`). Its tests run in CI and fail when the committed file
differs from the study's output.

The unit size of the current mirrors in `doc/mirror.rst` comes from
`make mirror-study`, which runs sixteen candidate sizes through `signoff sim`
with `signoff/mirror_study.toml` and is not run by CI either. The same
configuration serves the mirror bench test with a second, fixed-output bench.

`make switch-model` runs the switch-level model of the rectifier
(`mamris/study/swrect.spice`) through `signoff sim` with
`signoff/swmodel_study.toml`, which is no sign-off configuration, from
15 kOhm to 200 kOhm and compares its power with eq. (6)
(`doc/sizing.rst`, Section 7). `make sizing-plot` redraws the committed figure
`doc/sizing_eq6.png` from that sweep with matplotlib. Neither target is run
by CI, but `tests/test_switch_model.py` runs the same sweep.

## 2 Tools

The project needs the tools below. The ones from the machine image are
checked by `.ci/run` and are not installed by it.

| Tool | Source | Use |
|---|---|---|
| `signoff` | machine image | Sign-off: DRC, LVS, PEX, specification rows, planted faults |
| KLayout 0.30 | machine image | Layout generators (`klayout -zz -r`) with the kit's SG13_dev PCells |
| ngspice 45 | machine image | Benches, run through `signoff sim` by the tests and studies |
| Magic, Netgen | machine image | Extraction and LVS inside `signoff` |
| IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) | Models, PCells, rule decks |
| Python venv | `.venv`, from `requirements.txt` | hdl21 7.0.0, ihp-hdl21 7.0.0, klayout 0.30.8 (Python module), pytest, matplotlib 3.10.9 (figures of the studies) |

Every package that the plan names is served at the pinned version, so no
stand-in package is used.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason, so the block is not signed off yet.

## 3 Layout

The repository follows the flow from parameters to sign-off.

| Path | Contents |
|---|---|
| `mamris/primitives/` | Parameter classes, catalog of built cells, Hdl21 and KLayout generators, generated `sizes.toml` |
| `mamris/blocks/` | Hdl21 generators of the rectifier's blocks, composed of the primitives |
| `mamris/checks/` | Finger check (pairs and mirrors), ring check, pin check and gate pad check, which read only the GDS for what is drawn |
| `benches/` | ngspice decks and their post scripts |
| `signoff/` | Configurations, copies of the locked limits, the pending list |
| `mamris/study/` | Sizing study, switch-level model and characterisation scripts |
| `doc/` | Design review table, datasheets and short reports |
| `tests/` | pytest tests, own inputs in `tests/cases/`, fault patches in `tests/faults/` |

Build products go to `build/` and are not committed: `build/netlists/CELL.spice`,
`build/gds/CELL.gds`, `build/blocks/CELL.spice` for blocks without a layout
yet, and the sign-off reports under `build/signoff/`.

## 4 Locked specification

The files `signoff/*.limits.toml` are copies of the project's locked
specification. They are refreshed from the shared lock folder with
`rsync -rl --exclude pending ../shared/lock/ .` and are never edited here.
`signoff lock` compares them with the lock.
