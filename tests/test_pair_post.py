# ============================================================================
# test_pair_post.py   Figure parsing of the pair bench
# ============================================================================

import pytest

from benches.pair_post import FigureError, read_figure

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
vos_mv = 1.0690010e+01
vg_v = 6.4296e-01
"""


def test_reads_value():
    assert read_figure(LOG, "vos_mv") == pytest.approx(10.690010)
    assert read_figure(LOG, "vg_v") == pytest.approx(0.64296)


def test_similar_names_ignored():
    text = LOG + "vos_mv_max = 3.0\nmax_vos_mv = 4.0\n"
    assert read_figure(text, "vos_mv") == pytest.approx(10.690010)


def test_negative_value():
    assert read_figure("vos_mv = -2.5e-01\n", "vos_mv") == pytest.approx(-0.25)


def test_missing_line():
    with pytest.raises(FigureError, match="no line"):
        read_figure(LOG.replace("vos_mv", "vos"), "vos_mv")


def test_empty_log():
    with pytest.raises(FigureError, match="no line"):
        read_figure("", "vos_mv")


@pytest.mark.parametrize("garbled", ["1.06.9e+01", "", "10.69 mV", "1.0 2.0", "nan", "-inf"])
def test_garbled_number(garbled):
    with pytest.raises(FigureError, match="number"):
        read_figure(f"vos_mv = {garbled}\n", "vos_mv")


@pytest.mark.parametrize("first, second", [("7.5", "8.5"), ("8.5", "7.5")])
def test_two_values(first, second):
    with pytest.raises(FigureError, match="2 lines"):
        read_figure(f"vos_mv = {first}\nvos_mv = {second}\n", "vos_mv")
