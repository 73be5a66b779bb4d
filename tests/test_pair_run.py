# ============================================================================
# test_pair_run.py   Standalone decks of the pair bench
# ============================================================================

import pytest

from benches.pair_post import FigureError
from benches.pair_run import deck_cell, run_deck, write_deck


def test_deck_names_one_cell():
    assert deck_cell() == "pair_n64"


def test_write_deck_swaps_cell_and_adds_seed(tmp_path):
    deck = write_deck(tmp_path, tmp_path / "x.spice", -40, "mos_tt_mismatch", 7, "cand_x")
    text = deck.read_text()
    assert text.splitlines()[1].endswith("cornerMOShv.lib mos_tt_mismatch")
    assert ".option seed=7\n" in text and ".temp -40\n" in text
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("Xdut")] == ["cand_x"]
    assert (tmp_path / ".spiceinit").is_file()


def test_write_deck_keeps_bench_cell(tmp_path):
    text = write_deck(tmp_path, tmp_path / "x.spice", 27).read_text()
    assert "seed" not in text
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("Xdut")] == ["pair_n64"]


def test_missing_netlist_fails(tmp_path):
    deck = write_deck(tmp_path, tmp_path / "absent.spice", 27)
    with pytest.raises(FigureError):
        run_deck(deck)


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "pair_n64.spice"
    netlist.write_text(".subckt pair_n64 S1 S2 G D1 D2 B\nxq D1 G nonsense\n.ends\n")
    with pytest.raises(FigureError):
        run_deck(write_deck(tmp_path, netlist, 27))
