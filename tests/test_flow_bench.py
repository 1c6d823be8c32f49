"""Report parsing of the flow bench."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SLOW = (CASES / "flow_timing_slow.rpt").read_text()
FAST = (CASES / "flow_timing_fast.rpt").read_text()

# Worst setup and hold slack (ns) and the count of setup and hold paths of the reports in cases
SLOW_WORST = (-4.0337, 0.2487)
FAST_WORST = (1.9296, 0.0509)
SLOW_PATHS = (4, 4)
ROUTE_VIOLATIONS = 0
POWER_MW = 1.181801


def with_slack(report, old, new):
    """A report with one path's slack replaced, its verdict following the sign."""
    verdict = "VIOLATED" if new < 0 else "MET"
    lines = report.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.split()[:1] == [old] and "slack (" in line:
            lines[index] = f"{new:16.4f}   slack ({verdict})\n"
            return "".join(lines)
    raise AssertionError(f"no slack {old} in the report")


# Timing reports
def test_slow_corner_known_answer():
    assert flow.worst_slacks(SLOW) == pytest.approx(SLOW_WORST, abs=1e-4)


def test_fast_corner_known_answer():
    assert flow.worst_slacks(FAST) == pytest.approx(FAST_WORST, abs=1e-4)


def test_every_path_is_read():
    kinds = [kind for kind, _ in flow.path_slacks(SLOW)]
    assert kinds.count("max") == SLOW_PATHS[0]
    assert kinds.count("min") == SLOW_PATHS[1]


def test_worst_corner_taken_in_both_orders():
    worse_setup = with_slack(FAST, "1.9296", -1.25)
    worse_hold = with_slack(with_slack(SLOW, "-4.0337", -0.2), "0.2487", -0.5)
    for reports in ([worse_setup, worse_hold], [worse_hold, worse_setup]):
        assert flow.worst_over_corners(reports) == pytest.approx((-1.25, -0.5))


def test_setup_and_hold_are_not_swapped():
    setup, hold = flow.worst_slacks(with_slack(SLOW, "0.2487", -0.5))
    assert hold == pytest.approx(-0.5)
    assert setup == pytest.approx(SLOW_WORST[0], abs=1e-4)


def test_slack_against_its_verdict_fails():
    report = SLOW.replace(" 0.2487   slack (MET)", "-0.2487   slack (MET)", 1)
    assert report != SLOW
    with pytest.raises(flow.BenchError):
        flow.worst_slacks(report)


@pytest.mark.parametrize("report", ["", "No paths found.\n", SLOW[:SLOW.index("Path Type")]])
def test_missing_paths_fail(report):
    with pytest.raises(flow.BenchError):
        flow.worst_slacks(report)


def test_setup_paths_alone_fail():
    blocks = SLOW.split("Startpoint:")
    setup_only = "Startpoint:".join([blocks[0]] + [block for block in blocks[1:] if "Path Type: max" in block])
    assert flow.path_slacks(setup_only)
    with pytest.raises(flow.BenchError):
        flow.worst_slacks(setup_only)


def test_garbled_slack_fails():
    with pytest.raises(flow.BenchError):
        flow.worst_slacks(SLOW.replace("slack (", "slak (", 1))


def test_no_corner_fails():
    with pytest.raises(flow.BenchError):
        flow.worst_over_corners([])


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.read(tmp_path / "timing_slow.rpt")


# Routing
def test_last_iteration_counts():
    assert flow.route_violations((CASES / "flow_route.log").read_text()) == ROUTE_VIOLATIONS


def test_unfinished_routing_fails():
    log = (CASES / "flow_route.log").read_text().replace("Complete detail routing", "")
    with pytest.raises(flow.BenchError):
        flow.route_violations(log)


def test_violations_left_are_reported():
    log = "Number of violations = 40.\nNumber of violations = 3.\nComplete detail routing.\n"
    assert flow.route_violations(log) == 3


# Power
def test_power_known_answer():
    assert flow.total_power_mw((CASES / "flow_power.rpt").read_text()) == pytest.approx(POWER_MW, rel=1e-3)


def test_power_without_total_fails():
    report = (CASES / "flow_power.rpt").read_text()
    with pytest.raises(flow.BenchError):
        flow.total_power_mw("\n".join(line for line in report.splitlines() if not line.startswith("Total")))


# Metrics
def test_cell_figures():
    assert flow.figures('{"finish__design__instance__count": 1650, "finish__design__instance__area": 15000.5}') \
        == (1650, pytest.approx(15000.5))


@pytest.mark.parametrize("metrics", ["", "{}", "{\"finish__design__instance__count\": 12"])
def test_unreadable_metrics_fail(metrics):
    with pytest.raises(flow.BenchError):
        flow.figures(metrics)
