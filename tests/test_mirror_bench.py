# ============================================================================
# test_mirror_bench.py   Mirror bench against an independent fixed-output run
# ============================================================================

import dataclasses

import pytest

from benches.signoff_sim import ROOT, Where, pick, simulate
from mamris.primitives import catalog
from mamris.primitives.schematic import mirror_module, spice_text
from mamris.study import mirror_sizing
from mamris.study.mirror_sizing import ends_error, short

CONFIG    = ROOT / "signoff" / "primitives.toml"
NETLISTS  = ROOT / "build" / "netlists"
FOLDER    = ROOT / "build" / "test" / "mirror_bench"
VDD       = 1.4                 # every primitive corner
ENDS      = (0.3, round(VDD - 0.3, 6))
TOLERANCE = 0.01                # relative, of the error in %


def built():
    for params in catalog.MIRRORS:
        netlist = NETLISTS / f"{params.name}.spice"
        assert netlist.is_file(), f"{netlist} is missing; make views writes it"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Sign-off bench at tt on the schematic netlists."""
    built()
    return simulate(CONFIG, "mirror", tmp_path_factory.mktemp("mirror_bench"), corner="tt",
                    schematic=True, samples=0)


@pytest.fixture(scope="module")
def ends(tmp_path_factory):
    """Each output held at either end of the range by its own source, one op each."""
    built()
    return simulate(mirror_sizing.CONFIG, "ends", tmp_path_factory.mktemp("mirror_ends"),
                    corner="tt", schematic=True, samples=0, at={"vout": ENDS})


def errors(rows):
    return {params.name: pick(rows, f"mirror_err_{short(params)}", "%", "schematic").value(Where.of("tt"))
            for params in catalog.MIRRORS}


# ----------------------------------------------------------------------------
# Bench against the fixed-output run
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("params", catalog.MIRRORS, ids=[params.name for params in catalog.MIRRORS])
def test_mirror_error_matches_the_ends(bench, ends, params):
    swept = errors(bench)[params.name]
    fixed = ends_error(ends, params, ENDS)
    print(f"{params.name}  bench {swept:.4f} %  ends {fixed:.4f} %")
    assert swept == pytest.approx(fixed, rel=TOLERANCE), (
        f"{params.name}: bench {swept:.4f} %, outputs held at {ENDS} V give {fixed:.4f} %")


def test_err_pct_is_the_largest_mirror(bench):
    found = pick(bench, "mirror_ratio", "%", "schematic").value(Where.of("tt"))
    each = errors(bench)
    assert found == pytest.approx(max(each.values()), rel=1e-6)
    assert 0 <= found < 10


def test_err_pct_takes_a_later_mirror(tmp_path):
    """With short PMOS units the largest error sits on the PMOS side."""
    folder = FOLDER / "short_p"
    folder.mkdir(parents=True, exist_ok=True)
    for params in catalog.MIRRORS:
        if params.polarity == "p":
            params = dataclasses.replace(params, length=0.40)
        (folder / f"{params.name}.spice").write_text(spice_text(mirror_module(params)))
    rows = simulate(mirror_sizing.CONFIG, "candidate", tmp_path / "run", corner="tt", schematic=True,
                    samples=0, defines=mirror_sizing.defines(folder))

    found = pick(rows, "candidate_err", "%", "schematic").value(Where.of("tt"))
    each = {params.name: pick(rows, f"candidate_err_{short(params)}", "%").value(Where.of("tt"))
            for params in catalog.MIRRORS}
    worst = max(each, key=each.get)
    print(f"short PMOS units: err_pct {found:.4f} %, largest {worst} {each[worst]:.4f} %")
    assert worst.startswith("mirror_p")
    assert max(each[name] for name in each if name.startswith("mirror_n")) < each[worst]
    assert found == pytest.approx(each[worst], rel=1e-6)
