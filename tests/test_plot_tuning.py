import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).parent
ROOT = HERE.parent
CASES = HERE / "cases"

spec = importlib.util.spec_from_file_location("plot_tuning", ROOT / "scripts" / "plot_tuning.py")
plot_tuning = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_tuning)


def test_reach_takes_the_extremes_wherever_they_lie():
    table = np.array([[2.0, 2.5, 3.0], [1.5, 2.0, 2.5], [3.5, 4.0, 4.5], [3.0, 3.5, 4.0]]) * 1e9
    assert plot_tuning.reach(table) == (1.5e9, 4.5e9)
    assert plot_tuning.reach(table[::-1]) == (1.5e9, 4.5e9)


def test_bands_in_range_counts_an_overlap_at_either_end():
    table = np.array([[1.0, 2.0, 2.39], [1.5, 2.0, 2.4], [3.0, 3.5, 4.0], [4.0, 4.5, 5.0], [4.01, 4.5, 5.0]]) * 1e9
    assert plot_tuning.bands_in_range(table) == [1, 2, 3]


def test_committed_tt_fit_gives_the_ring_range():
    _, table = plot_tuning.corner_table(ROOT / "model" / "fit_tt.txt", "tt")
    low, high = plot_tuning.reach(table)
    assert low == pytest.approx(1.332e9, rel=2e-3)
    assert high == pytest.approx(6.37e9, rel=2e-3)


def test_plot_from_three_fits(tmp_path):
    for corner in plot_tuning.CORNERS:
        shutil.copy(ROOT / "model" / f"fit_{corner}.txt", tmp_path / f"fit_{corner}.txt")
    output = tmp_path / "tuning.png"
    assert plot_tuning.main(["--fits", str(tmp_path), "--output", str(output)]) == 0
    assert 10_000 < output.stat().st_size < 150_000


def test_a_fit_labelled_with_another_corner_fails(tmp_path):
    for corner in plot_tuning.CORNERS:
        shutil.copy(CASES / "fit_tt_example.txt", tmp_path / f"fit_{corner}.txt")
    with pytest.raises(plot_tuning.PlotError):
        plot_tuning.corner_table(tmp_path / "fit_ss.txt", "ss")
    assert plot_tuning.main(["--fits", str(tmp_path), "--output", str(tmp_path / "out.png")]) == 1


def test_missing_and_garbled_fits_fail(tmp_path):
    with pytest.raises(plot_tuning.PlotError):
        plot_tuning.corner_table(tmp_path / "fit_tt.txt", "tt")
    with pytest.raises(plot_tuning.PlotError):
        plot_tuning.corner_table(CASES / "fit_garbled.txt", "tt")
    assert plot_tuning.main(["--fits", str(tmp_path), "--output", str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()
