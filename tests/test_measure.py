import numpy as np
import pytest

from quad_dll import measure


def clock(period, duty, delay, cycles, step=1e-12, edge=40e-12, vdd=1.8):
    """A trapezoid clock with its rising edge centred on delay + k*period."""
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time - delay + edge / 2, period)
    high = duty * period
    volts = np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0, 1) * vdd
    return time, volts


def test_crossings_rising_and_falling():
    time, volts = clock(1.25e-9, 0.5, 100e-12, 4)
    rising = measure.crossings(time, volts, 0.9)
    falling = measure.crossings(time, volts, 0.9, rising=False)
    assert rising[:3] == pytest.approx([100e-12, 1350e-12, 2600e-12], abs=0.5e-12)
    assert falling[:2] == pytest.approx([725e-12, 1975e-12], abs=0.5e-12)


def test_crossings_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0.0, np.nan], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


def test_hold_error_sign_and_size():
    reference = np.arange(10) * 1.25e-9
    late = reference + 7e-12
    early = reference - 3e-12
    assert measure.hold_error(reference, late) == pytest.approx(7e-12)
    assert measure.hold_error(reference, early) == pytest.approx(-3e-12)


def test_hold_error_picks_worst_in_either_order():
    reference = np.arange(4) * 1e-9
    feedback = reference + np.array([2e-12, -9e-12, 4e-12, 1e-12])
    assert measure.hold_error(reference, feedback) == pytest.approx(-9e-12)
    feedback = reference + np.array([-2e-12, 9e-12, -4e-12, 1e-12])
    assert measure.hold_error(reference, feedback) == pytest.approx(9e-12)


def test_hold_error_refuses_no_edges():
    with pytest.raises(measure.MeasureError):
        measure.hold_error([], [1e-9])


def test_spacing_errors_known_answer():
    period = 1.25e-9
    base = np.arange(20) * period
    # 90, 95, 85 and 90 degrees between consecutive phases
    shifts = np.array([0, 90, 185, 270]) / 360 * period
    phases = [base + shift for shift in shifts]
    errors = measure.spacing_errors(phases, period)
    assert errors == pytest.approx([0, 5, -5, 0], abs=1e-9)


def test_spacing_errors_swapped_phases_show():
    period = 1.25e-9
    base = np.arange(20) * period
    shifts = np.array([0, 180, 90, 270]) / 360 * period
    errors = measure.spacing_errors([base + shift for shift in shifts], period)
    assert errors == pytest.approx([90, 180, 90, 0], abs=1e-9)


def test_duty_known_answer():
    time, volts = clock(1.25e-9, 0.4, 100e-12, 10)
    rising = measure.crossings(time, volts, 0.9)
    falling = measure.crossings(time, volts, 0.9, rising=False)
    assert measure.duty(rising, falling, 0, 12.5e-9) == pytest.approx(40.0, abs=0.1)


def test_duty_refuses_short_window():
    with pytest.raises(measure.MeasureError):
        measure.duty([1e-9], [1.5e-9], 0, 2e-9)


def test_mean_power_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -1e-3)
    assert measure.mean_power(time, current, 1.8, 0, 10e-9) == pytest.approx(1.8e-3)
    assert measure.mean_power(time, -current, 1.8, 0, 10e-9) == pytest.approx(-1.8e-3)


def test_last_edges_counts():
    edges = np.arange(30) * 1e-9
    assert len(measure.last_edges(edges, 20, 29e-9)) == 20
    with pytest.raises(measure.MeasureError):
        measure.last_edges(edges, 20, 10e-9)
