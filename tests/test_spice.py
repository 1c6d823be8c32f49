import subprocess
import sys

import pytest

from quad_dll import spice


def test_value_reads_meas_and_echo_lines():
    log = "delay_ps            =  1.250000e+03 targ= 2.1e-09 trig= 8.5e-10\nstage = 3\n"
    assert spice.value(log, "delay_ps") == pytest.approx(1250.0)
    assert spice.value(log, "stage") == 3


def test_value_missing_or_garbled_fails():
    with pytest.raises(spice.SimulationError):
        spice.value("delay_ps = failed\n", "delay_ps")
    with pytest.raises(spice.SimulationError):
        spice.value("", "delay_ps")


def test_compose_replaces_params_and_refuses_unknown(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n.param freq_mhz=800 vctrl=0.9\nv1 a 0 {vctrl}\n.end\n")
    text = spice.compose(deck, {"vctrl": 1.1}, "head.spice", "cells.spice")
    lines = text.split("\n")
    assert lines[0] == "bench title"
    assert lines[1:3] == [".include head.spice", ".include cells.spice"]
    assert ".param freq_mhz=800 vctrl=1.1" in text
    with pytest.raises(spice.SimulationError):
        spice.compose(deck, {"band": 3}, "head.spice", "cells.spice")


def test_setting_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NOTHING", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.setting("SIGNOFF_NOTHING")


def test_compose_resolves_relative_includes(tmp_path):
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("bench title\n.include ../circuits/line.sp\n.include /abs/cells.sp\n")
    text = spice.compose(deck, {}, "head.spice", "cells.spice")
    assert f".include {tmp_path / 'benches' / '../circuits/line.sp'}" in text
    assert ".include /abs/cells.sp" in text


def test_failures_drops_only_expected_errors():
    log = ("Error: measure  ref_two  when(WHEN) : out of interval\n"
           "Error: unknown subckt: xdut\n"
           "meas ok = 1\n")
    assert spice.failures(log) == ["Error: measure  ref_two  when(WHEN) : out of interval",
                                   "Error: unknown subckt: xdut"]
    assert spice.failures(log, [r"measure\s+ref_two\s"]) == ["Error: unknown subckt: xdut"]
    assert spice.failures("run simulation(s) aborted\n", [r"measure"]) == ["run simulation(s) aborted"]


def test_cpu_minutes_counts_a_finished_child():
    burn = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.6:\n    pass\n"
    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c", burn], check=True)
    used = spice.cpu_minutes() - before
    assert 0.6 / 60 <= used < 0.9 / 60
