import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import plot_bands  # noqa: E402

CASE = (pathlib.Path(__file__).parent / "cases" / "bands_tt.log").read_text()


def test_curves_known_answer():
    volts, bands = plot_bands.curves(CASE)
    assert volts[0] < volts[1] < volts[2]
    assert len(bands) == 16
    slowest, middle, fastest = bands[0]
    assert slowest < middle < fastest
    # band 0 is the fastest band and band 15 the slowest
    assert bands[0][2] > 2 * bands[15][2]


def test_missing_band_fails():
    lines = [line for line in CASE.splitlines() if not line.startswith("band  7:")]
    with pytest.raises(plot_bands.PlotError, match="not 0 to 15"):
        plot_bands.curves("\n".join(lines))


def test_garbled_or_swapped_lines_fail():
    with pytest.raises(plot_bands.PlotError):
        plot_bands.curves(CASE.replace("band  3:", "band  3 :"))
    swapped = CASE.replace("v_low_edge", "v_tmp").replace("v_high_edge", "v_low_edge").replace("v_tmp", "v_high_edge")
    with pytest.raises(plot_bands.PlotError, match="out of order"):
        plot_bands.curves(swapped)
    with pytest.raises(plot_bands.PlotError):
        plot_bands.curves("")
