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


CASES = {
    "follows every edge": ("vck ck_in 0 pulse(0 1.8 0.8n 50p 50p 450p 1n)", 37, 0),
    "complement": ("vck ck_in 0 pulse(1.8 0 0.3n 50p 50p 450p 1n)", 37, 0),
    "drifts by a fifth of a cycle": ("vck ck_in 0 pulse(0 1.8 0.8n 50p 50p 450p 1.005n)", 37, 0),
    "half rate": ("vck ck_in 0 pulse(0 1.8 0.8n 50p 50p 950p 2n)", 37, 19),
    "stops after 40 cycles": ("vck ck_in 0 pulse(0 1.8 0.8n 50p 50p 450p 1n 40)", 37, 18),
    "extra edges read negative": ("vck ck_in 0 pulse(0 1.8 0.8n 50p 50p 200p 500p)", 38, -38),
    "stopped": ("vck ck_in 0 0", 38, 38),
}


@pytest.mark.parametrize("case", CASES)
def test_missed_edges_known_answers(tmp_path, case):
    source, in_edges, missed_edges = CASES[case]
    assert count(tmp_path, source) == {"in_edges": in_edges, "missed_edges": missed_edges}


def test_run_without_a_release_gives_no_figure(tmp_path):
    found = count(tmp_path, "vck ck_in 0 pulse(0 1.8 0.8n 50p 50p 450p 1n)", hold="vhold hold 0 1.8")
    assert "missed_edges" not in found
