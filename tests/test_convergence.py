import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("convergence", ROOT / "benches" / "convergence.py")
convergence = importlib.util.module_from_spec(spec)
spec.loader.exec_module(convergence)

REFERENCE = """band_start = 0
hold_error_ps = 5.0000
quad_error_deg = -0.8000
quad_error_deg = 0.2000
duty_pct = 46.90
duty_pct = 46.70
"""


def log(hold=5.0, quad=(-0.8, 0.2), duty=(46.9, 46.7)):
    lines = [f"hold_error_ps = {hold}"] + [f"quad_error_deg = {value}" for value in quad]
    return "\n".join(lines + [f"duty_pct = {value}" for value in duty]) + "\n"


def test_equal_runs_are_within():
    rows = convergence.compare(convergence.figures(log()), convergence.figures(REFERENCE))
    assert [row[0] for row in rows] == ["hold_error_ps", "quad_error_deg", "duty_pct"]
    assert all(row[3] for row in rows)


def test_largest_move_is_found_in_either_order():
    short = convergence.figures(log(hold=5.7, quad=(-0.8, 0.45)))
    reference = convergence.figures(REFERENCE)
    for first, second in ((short, reference), (reference, short)):
        moved = {row[0]: row for row in convergence.compare(first, second)}
        assert moved["hold_error_ps"][1] == pytest.approx(0.7)
        assert not moved["hold_error_ps"][3]
        assert moved["quad_error_deg"][1] == pytest.approx(0.25)
        assert moved["duty_pct"][3]


def test_missing_figure_fails():
    with pytest.raises(convergence.ConvergenceError):
        convergence.compare(convergence.figures("hold_error_ps = 5\n"), convergence.figures(REFERENCE))


def test_garbled_line_is_not_read_as_a_value():
    garbled = log().replace("duty_pct = 46.7", "duty_pct = 46.7x")
    with pytest.raises(convergence.ConvergenceError):
        convergence.compare(convergence.figures(garbled), convergence.figures(REFERENCE))
