import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("power_bench", ROOT / "benches" / "power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

PERIOD = 1.25e-9


def log_of(values):
    return "\n".join(f"power_{block}_mw           =  {value:.6e}" for block, value in values.items())


def test_block_powers_known_answers():
    values = {block: 0.1 * (index + 1) for index, block in enumerate(power.BLOCKS)}
    found = power.block_powers("Measurements\n" + log_of(values) + "\n")
    assert found == pytest.approx(values)
    assert list(found) == list(power.BLOCKS)
    assert sum(found.values()) == pytest.approx(0.1 * 105)


def test_block_powers_missing_block_fails():
    values = {block: 0.2 for block in power.BLOCKS if block != "pump"}
    with pytest.raises(power.spice.SimulationError, match="power_pump_mw"):
        power.block_powers(log_of(values))


def test_block_powers_garbled_value_fails():
    text = log_of({block: 0.2 for block in power.BLOCKS}).replace("power_line_mw           =  2.000000e-01",
                                                                   "power_line_mw = failed")
    with pytest.raises(power.spice.SimulationError, match="power_line_mw"):
        power.block_powers(text)


def test_lock_error_sign_and_size():
    assert power.lock_error_ps(10e-9, 10e-9 + 4e-12, PERIOD) == pytest.approx(4.0, abs=1e-6)
    assert power.lock_error_ps(10e-9 + 4e-12, 10e-9, PERIOD) == pytest.approx(-4.0, abs=1e-6)


def test_lock_error_takes_the_nearest_reference_edge():
    # a feedback edge just before the next reference edge is early, not a period late
    assert power.lock_error_ps(10e-9, 10e-9 + PERIOD - 6e-12, PERIOD) == pytest.approx(-6.0, abs=1e-6)
    assert power.lock_error_ps(10e-9, 10e-9 - PERIOD + 3e-12, PERIOD) == pytest.approx(3.0, abs=1e-6)


def test_lock_error_needs_a_period():
    with pytest.raises(ValueError):
        power.lock_error_ps(10e-9, 10e-9, 0)
