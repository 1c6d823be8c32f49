"""Spacing errors and figures of the phases bench."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PERIOD = 1.25e-9

spec = importlib.util.spec_from_file_location("phases", ROOT / "benches" / "phases.py")
phases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phases)


def chain(stages, start=10e-9):
    """Tap edges t0 to p4 from four stage delays."""
    edges = [start]
    for stage in stages:
        edges.append(edges[-1] + stage)
    return edges


def test_equal_stages_have_no_error():
    errors = phases.spacing_errors(chain([PERIOD / 4] * 4), PERIOD)
    assert errors == pytest.approx([0, 0, 0, 0], abs=1e-9)


def test_long_stage_known_answer():
    # 10 ps on one stage at 800 MHz is 2.88 degrees, and the stage after it is untouched
    stages = [PERIOD / 4, PERIOD / 4 + 10e-12, PERIOD / 4 - 10e-12, PERIOD / 4]
    errors = phases.spacing_errors(chain(stages), PERIOD)
    assert errors == pytest.approx([0, 2.88, -2.88, 0], abs=1e-6)


def test_spacing_follows_tap_order():
    stages = [PERIOD / 4 - 5e-12, PERIOD / 4 + 5e-12, PERIOD / 4, PERIOD / 4]
    errors = phases.spacing_errors(chain(stages), PERIOD)
    assert errors[0] == pytest.approx(-1.44, abs=1e-6)
    assert errors[1] == pytest.approx(1.44, abs=1e-6)


def test_edge_of_next_cycle_is_taken_modulo_period():
    edges = chain([PERIOD / 4 + 4e-12] + [PERIOD / 4] * 3)
    edges[1] -= PERIOD
    edges[3] -= PERIOD
    errors = phases.spacing_errors(edges, PERIOD)
    assert errors == pytest.approx([1.152, 0, 0, 0], abs=1e-6)


@pytest.mark.parametrize("errors", [[1.0, -3.0, 0.5, 2.0], [2.0, 0.5, -3.0, 1.0], [-1.0, 3.0, 0.5, -2.0]])
def test_quad_error_takes_largest_magnitude_in_any_order(errors):
    assert phases.quad_error(errors) == 3.0


@pytest.mark.parametrize("edges", [[], [0.0, 1e-10, 2e-10, 3e-10], [0.0] * 6])
def test_wrong_number_of_edges_fails(edges):
    with pytest.raises(ValueError):
        phases.spacing_errors(edges, PERIOD)


@pytest.mark.parametrize("period", [0.0, -PERIOD])
def test_bad_period_fails(period):
    with pytest.raises(ValueError):
        phases.spacing_errors(chain([PERIOD / 4] * 4), period)


def test_empty_errors_fail():
    with pytest.raises(ValueError):
        phases.quad_error([])


def test_figures_from_search_log():
    # p1's first edge after settling belongs to the next cycle, so the first spacing wraps
    found = phases.figures((CASES / "phases_search.log").read_text(), PERIOD)
    assert found["spacing_deg"] == pytest.approx([2.28672, 1.52352, -0.04896, -3.72096], abs=1e-4)
    assert found["quad_error_deg"] == pytest.approx(3.72096, abs=1e-4)
    assert found["band"] == 4
    assert found["points"] == 7
    assert found["delay_ps"] == pytest.approx(1250.14)


def test_search_off_one_period_fails():
    log = (CASES / "phases_search.log").read_text()
    lines = [line if not line.startswith("delay_ps =") else "delay_ps = 1252.5" for line in log.split("\n")]
    with pytest.raises(phases.spice.SimulationError):
        phases.figures("\n".join(lines), PERIOD)


def test_missing_edge_fails():
    log = (CASES / "phases_search.log").read_text()
    lines = [line for line in log.split("\n") if not line.startswith("edge p3 ")]
    with pytest.raises(phases.spice.SimulationError):
        phases.figures("\n".join(lines), PERIOD)


def test_garbled_edge_fails():
    log = (CASES / "phases_search.log").read_text()
    lines = [line + "x" if line.startswith("edge p2 ") else line for line in log.split("\n")]
    with pytest.raises(phases.spice.SimulationError):
        phases.figures("\n".join(lines), PERIOD)


def test_search_without_result_fails():
    log = (CASES / "phases_search.log").read_text()
    lines = [line for line in log.split("\n") if not line.startswith("delay_ps =")]
    with pytest.raises(phases.spice.SimulationError):
        phases.figures("\n".join(lines), PERIOD)
