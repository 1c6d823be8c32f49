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


def chain(spacings, start=10e-9):
    """ref_buf's edge and the outputs' edges in the order ph0, ph90, ph180, ph270, from the four
    spacings ref_buf-ph90, ph90-ph180, ph180-ph270 and ph270-ph0."""
    edges = [start]
    for spacing in spacings:
        edges.append(edges[-1] + spacing)
    return edges[0], [edges[4], edges[1], edges[2], edges[3]]


def log_with(change):
    """The search log of the case with each line passed through change, which may drop it by returning None."""
    lines = (change(line) for line in (CASES / "phases_search.log").read_text().split("\n"))
    return "\n".join(line for line in lines if line is not None)


def test_equal_spacings_have_no_error():
    errors = phases.spacing_errors(*chain([PERIOD / 4] * 4), PERIOD)
    assert errors == pytest.approx([0, 0, 0, 0], abs=1e-9)


def test_late_output_known_answer():
    # ph90 10 ps late at 800 MHz is 2.88 degrees on ph0-ph90 and the opposite on ph90-ph180
    spacings = [PERIOD / 4 + 10e-12, PERIOD / 4 - 10e-12, PERIOD / 4, PERIOD / 4]
    errors = phases.spacing_errors(*chain(spacings), PERIOD)
    assert errors == pytest.approx([2.88, -2.88, 0, 0], abs=1e-6)


@pytest.mark.parametrize("late, errors", [(1, [0, 1.44, -1.44, 0]), (2, [0, 0, 1.44, -1.44])])
def test_spacing_follows_output_order(late, errors):
    spacings = [PERIOD / 4] * 4
    spacings[late] += 5e-12
    spacings[late + 1] -= 5e-12
    assert phases.spacing_errors(*chain(spacings), PERIOD) == pytest.approx(errors, abs=1e-6)


def test_search_miss_is_shared_by_the_spacings():
    # a miss of 1 ps spread evenly over the line leaves no error
    errors = phases.spacing_errors(*chain([PERIOD / 4 + 0.25e-12] * 4), PERIOD)
    assert errors == pytest.approx([0, 0, 0, 0], abs=1e-9)


def test_search_miss_on_ph0_known_answer():
    # ph0 1 ps late: 90 * 3 / 1251 degrees on ph270-ph0 and -90 / 1251 on each of the others
    spacings = [PERIOD / 4] * 3 + [PERIOD / 4 + 1e-12]
    errors = phases.spacing_errors(*chain(spacings), PERIOD)
    assert errors == pytest.approx([-0.0719424, -0.0719424, -0.0719424, 0.2158273], abs=1e-6)


def test_edge_of_next_cycle_is_taken_modulo_period():
    reference, edges = chain([PERIOD / 4 + 4e-12, PERIOD / 4 - 4e-12] + [PERIOD / 4] * 2)
    edges[0] -= PERIOD
    edges[2] -= PERIOD
    errors = phases.spacing_errors(reference, edges, PERIOD)
    assert errors == pytest.approx([1.152, -1.152, 0, 0], abs=1e-6)
    assert phases.lock_delay(reference, edges, PERIOD) == pytest.approx(PERIOD, abs=1e-18)


def test_lock_delay_known_answer():
    reference, edges = chain([PERIOD / 4, PERIOD / 4 + 3e-12, PERIOD / 4, PERIOD / 4 - 1e-12])
    assert phases.lock_delay(reference, edges, PERIOD) == pytest.approx(PERIOD + 2e-12, abs=1e-18)


@pytest.mark.parametrize("errors", [[1.0, -3.0, 0.5, 2.0], [2.0, 0.5, -3.0, 1.0], [-1.0, 3.0, 0.5, -2.0]])
def test_quad_error_takes_largest_magnitude_in_any_order(errors):
    assert phases.quad_error(errors) == 3.0


@pytest.mark.parametrize("edges", [[], [0.0, 1e-10, 2e-10], [0.0] * 5])
def test_wrong_number_of_edges_fails(edges):
    with pytest.raises(ValueError):
        phases.spacing_errors(0.0, edges, PERIOD)


@pytest.mark.parametrize("period", [0.0, -PERIOD])
def test_bad_period_fails(period):
    with pytest.raises(ValueError):
        phases.spacing_errors(*chain([PERIOD / 4] * 4), period)


def test_empty_errors_fail():
    with pytest.raises(ValueError):
        phases.quad_error([])


def test_figures_from_search_log():
    # ph0's first edge after settling belongs to the next cycle, so ph270-ph0 wraps
    found = phases.figures((CASES / "phases_search.log").read_text(), PERIOD)
    assert found["spacing_deg"] == pytest.approx([3.13430, -2.52060, -1.35084, 0.73715], abs=1e-4)
    assert found["quad_error_deg"] == pytest.approx(3.13430, abs=1e-4)
    assert found["band"] == 1
    assert found["points"] == 5
    assert found["delay_ps"] == pytest.approx(1249.486, abs=1e-6)


@pytest.mark.parametrize("edge, moved", [("ph0", "1254.19"), ("ref_buf", "4.704")])
def test_search_off_one_period_fails(edge, moved):
    log = log_with(lambda line: f"edge {edge} {moved}" if line.startswith(f"edge {edge} ") else line)
    with pytest.raises(phases.spice.SimulationError):
        phases.figures(log, PERIOD)


def test_swapped_outputs_fail():
    swap = {"edge ph90 ": "edge ph180 ", "edge ph180 ": "edge ph90 "}

    def change(line):
        for old, new in swap.items():
            if line.startswith(old):
                return new + line[len(old):]
        return line

    with pytest.raises(phases.spice.SimulationError):
        phases.figures(log_with(change), PERIOD)


@pytest.mark.parametrize("edge", ["ref_buf", "ph0", "ph180"])
def test_missing_edge_fails(edge):
    log = log_with(lambda line: None if line.startswith(f"edge {edge} ") else line)
    with pytest.raises(phases.spice.SimulationError):
        phases.figures(log, PERIOD)


def test_garbled_edge_fails():
    log = log_with(lambda line: line + "x" if line.startswith("edge ph90 ") else line)
    with pytest.raises(phases.spice.SimulationError):
        phases.figures(log, PERIOD)


def test_search_without_result_fails():
    log = log_with(lambda line: line if line.startswith("point ") else None)
    with pytest.raises(phases.spice.SimulationError):
        phases.figures(log + "\nnote: search ended in state 2 without reaching one period\n", PERIOD)
