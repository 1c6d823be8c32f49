import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches" / "dcc.sp").read_text()
LAST_LINE = 'echo "missed_edges = $&missed_edges"'

# 1 GHz input with its rising crossings at 0.525 ns plus whole cycles, hold released at 30 ns
# A ck_in rising at 20.8 ns puts the window at 21.3 to 58.3 ns, 37 input cycles.
SOURCES = """edge count
vsup vdd 0 1.8
{hold}
vp clk_p 0 pulse(0.8 1.0 0.5n 50p 50p 450p 1n)
vn clk_n 0 pulse(1.0 0.8 0.5n 50p 50p 450p 1n)
{ck_in}
.tran 10p 60n 0 10p
.control
run
"""
RELEASED = "vhold hold 0 pwl(0 1.8 30n 1.8 30.1n 0)"


def count(tmp_path, ck_in, hold=RELEASED):
    """Figures printed by the corrector deck's own edge-count lines on the given ck_in."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    start = DECK.index("* rising edges of the input and of ck_in")
    lines = DECK[start:DECK.index(LAST_LINE) + len(LAST_LINE)]
    deck = SOURCES.format(hold=hold, ck_in=ck_in) + lines + "\n.endc\n.end\n"
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    return {name: float(value) for name, value in re.findall(r"(?m)^(in_edges|missed_edges) = (\S+)$", done.stdout)}


def test_clock_that_follows_every_edge_misses_none(tmp_path):
    found = count(tmp_path, "vck ck_in 0 pulse(0 1.8 0.8n 50p 50p 450p 1n)")
    assert found == {"in_edges": 37, "missed_edges": 0}


def test_complement_misses_none(tmp_path):
    found = count(tmp_path, "vck ck_in 0 pulse(1.8 0 0.3n 50p 50p 450p 1n)")
    assert found == {"in_edges": 37, "missed_edges": 0}


def test_clock_that_drifts_by_a_fifth_of_a_cycle_misses_none(tmp_path):
    found = count(tmp_path, "vck ck_in 0 pulse(0 1.8 0.8n 50p 50p 450p 1.005n)")
    assert found == {"in_edges": 37, "missed_edges": 0}


def test_half_rate_clock_misses_half(tmp_path):
    found = count(tmp_path, "vck ck_in 0 pulse(0 1.8 0.8n 50p 50p 950p 2n)")
    assert found == {"in_edges": 37, "missed_edges": 19}


def test_clock_that_stops_misses_the_rest(tmp_path):
    found = count(tmp_path, "vck ck_in 0 pulse(0 1.8 0.8n 50p 50p 450p 1n 40)")
    assert found == {"in_edges": 37, "missed_edges": 18}


def test_extra_edges_read_negative(tmp_path):
    found = count(tmp_path, "vck ck_in 0 pulse(0 1.8 0.8n 50p 50p 200p 500p)")
    assert found == {"in_edges": 38, "missed_edges": -38}


def test_stopped_clock_misses_every_edge(tmp_path):
    found = count(tmp_path, "vck ck_in 0 0")
    assert found == {"in_edges": 38, "missed_edges": 38}


def test_run_without_a_release_gives_no_figure(tmp_path):
    found = count(tmp_path, "vck ck_in 0 pulse(0 1.8 0.8n 50p 50p 450p 1n)", hold="vhold hold 0 1.8")
    assert "missed_edges" not in found
