# ============================================================================
# test_plot_loop.py   Bode figure of the active diode loops
# ============================================================================

import pytest

from benches.loop_post import CURRENTS, RecordError
from mamris.study import plot_loop


def write_loops(folder, missing=None):
    frequencies = [10 ** (index / 50) for index in range(351)]
    for diode in ("lo", "hi"):
        for current in CURRENTS:
            if (diode, current) == missing:
                continue
            lines = []
            for frequency in frequencies:
                gain = 5 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 2e4))
                lines.append(f"{frequency:.10e} {gain.real:.10e} {gain.imag:.10e}")
            (folder / f"loop_{diode}_{current}.dat").write_text("\n".join(lines) + "\n")


def test_figure_of_six_loops(tmp_path):
    write_loops(tmp_path)
    out = tmp_path / "figure.png"
    plot_loop.plot(tmp_path, out, "test figure")
    assert out.stat().st_size > 10e3


def test_missing_loop_fails(tmp_path):
    write_loops(tmp_path, missing=("hi", "45u"))
    with pytest.raises(RecordError, match="loop_hi_45u.dat is missing"):
        plot_loop.plot(tmp_path, tmp_path / "figure.png", "test figure")
