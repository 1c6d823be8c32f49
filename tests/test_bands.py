import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bands_bench", ROOT / "benches" / "bands.py")
bands = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bands)

PERIOD = 1.25e-9
VDD = 1.8
STAGES_PS = (300, 310, 320, 330)


def square(time, delay, period=PERIOD, edge=40e-12):
    phase = np.mod(time - delay + edge / 2, period)
    return np.clip(np.minimum(phase / edge, (period / 2 + edge - phase) / edge), 0, 1) * VDD


def taps(stages_ps=STAGES_PS, first=100e-12, period=PERIOD, cycles=6):
    time = np.arange(0, cycles * period, 1e-12)
    delays = first + np.cumsum([0, *stages_ps]) * 1e-12
    return time, [square(time, delay, period) for delay in delays]


def test_chain_delay_known_answer():
    time, waves = taps()
    delay = bands.chain_delay(time, waves, 2 * PERIOD, 5 * PERIOD, VDD / 2)
    assert delay == pytest.approx(1260e-12, abs=1e-12)


def test_chain_delay_follows_each_stage_past_one_period():
    # four stages of 400 ps at a 1.25 ns clock: the p4 edge belongs to the t0 edge a period earlier
    time, waves = taps(stages_ps=(400, 400, 400, 400))
    assert bands.chain_delay(time, waves, 2 * PERIOD, 5 * PERIOD, VDD / 2) == pytest.approx(1600e-12, abs=1e-12)


def test_chain_delay_swapped_taps_change_the_answer():
    time, waves = taps()
    swapped = [waves[0], waves[2], waves[1], waves[3], waves[4]]
    assert bands.chain_delay(time, swapped, 2 * PERIOD, 5 * PERIOD, VDD / 2) != pytest.approx(1260e-12, abs=50e-12)


def test_chain_delay_fails_without_edges_or_past_the_end():
    time, waves = taps()
    flat = [waves[0], np.zeros_like(time), *waves[2:]]
    with pytest.raises(bands.measure.MeasureError):
        bands.chain_delay(time, flat, 2 * PERIOD, 5 * PERIOD, VDD / 2)
    with pytest.raises(bands.measure.MeasureError):
        bands.chain_delay(time, waves, 2 * PERIOD, 2.5 * PERIOD, VDD / 2)
    with pytest.raises(bands.measure.MeasureError):
        bands.chain_delay(time, waves, 10 * PERIOD, 11 * PERIOD, VDD / 2)


def test_point_delay_measures_the_last_edge_or_gives_none():
    time, waves = taps(cycles=bands.EDGES + 2)
    assert bands.point_delay(time, waves, PERIOD, VDD / 2) == pytest.approx(1260e-12, abs=1e-12)
    slow = taps(stages_ps=(900, 900, 900, 900), cycles=bands.EDGES + 2)
    assert bands.point_delay(*slow, PERIOD, VDD / 2) is None


def write_taps(path, time, waves, names=("v(t0)", "v(p1)", "v(p2)", "v(p3)", "v(p4)")):
    header = " ".join(["time", *names])
    np.savetxt(path, np.column_stack([time, *waves]), header=header, comments="")


def test_read_taps_round_trip(tmp_path):
    time, waves = taps(cycles=2)
    write_taps(tmp_path / "point.txt", time[::10], [wave[::10] for wave in waves])
    read_time, read_waves = bands.read_taps(tmp_path / "point.txt")
    assert read_time == pytest.approx(time[::10])
    assert read_waves[4] == pytest.approx(waves[4][::10])


def test_read_taps_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(bands.measure.MeasureError):
        bands.read_taps(tmp_path / "none.txt")
    time, waves = taps(cycles=2)
    write_taps(tmp_path / "short.txt", time, waves[:4], names=("v(t0)", "v(p1)", "v(p2)", "v(p3)"))
    with pytest.raises(bands.measure.MeasureError):
        bands.read_taps(tmp_path / "short.txt")
    (tmp_path / "text.txt").write_text("time v(t0) v(p1) v(p2) v(p3) v(p4)\nno numbers here at all\n")
    with pytest.raises(bands.measure.MeasureError):
        bands.read_taps(tmp_path / "text.txt")


def test_delay_gain_sign_and_size():
    # run order: high threshold, mid-window plus, mid-window minus, low threshold
    delays = [1.0e-9, 1.10e-9, 1.20e-9, 2.0e-9]
    assert bands.delay_gain(delays) == pytest.approx(0.1e-9 / (2 * bands.MID_STEP))
    assert bands.delay_gain([1.0e-9, 1.20e-9, 1.10e-9, 2.0e-9]) < 0


def test_band_edges_from_the_thresholds():
    assert bands.band_edges([1.0e-9, 1.1e-9, 1.2e-9, 2.0e-9]) == pytest.approx((500e6, 1000e6))


def test_overlap_known_answer_in_either_order():
    edges = [(500.0, 1000.0), (400.0, 800.0)]
    assert bands.overlap_pct(edges) == pytest.approx(75.0)
    assert bands.overlap_pct(edges[::-1]) == pytest.approx(75.0)


def test_overlap_picks_the_worst_pair_in_either_order():
    edges = [(500.0, 1000.0), (400.0, 800.0), (300.0, 420.0)]
    assert bands.overlap_pct(edges) == pytest.approx(100 * 20 / 120)
    assert bands.overlap_pct(edges[::-1]) == pytest.approx(100 * 20 / 120)


def test_overlap_gap_is_negative_and_bad_spans_fail():
    assert bands.overlap_pct([(500.0, 1000.0), (300.0, 450.0)]) == pytest.approx(-100 * 50 / 150)
    with pytest.raises(bands.measure.MeasureError):
        bands.overlap_pct([(500.0, 1000.0), (800.0, 400.0)])
    with pytest.raises(bands.measure.MeasureError):
        bands.overlap_pct([(500.0, 1000.0)])


def test_thresholds_move_inward_and_refuse_bad_logs():
    log = "v_low_inner = 0.61\nv_high_inner = 1.20\n"
    low, high = bands.thresholds(log)
    assert low == pytest.approx(0.61 + bands.LOW_OFFSET)
    assert high == pytest.approx(1.20 - bands.HIGH_OFFSET)
    with pytest.raises(bands.spice.SimulationError):
        bands.thresholds("v_low_inner = 0.61\n")
    with pytest.raises(bands.spice.SimulationError):
        bands.thresholds("v_low_inner = 1.3\nv_high_inner = 0.6\n")


def test_transient_sets_the_band_bits_in_order():
    commands = bands.transient(0, 5, 0.9, PERIOD, VDD)
    assert "alter vb3 dc=0" in commands
    assert "alter vb2 dc=1.8" in commands
    assert "alter vb1 dc=0" in commands
    assert "alter vb0 dc=1.8" in commands
    assert "alter vvc dc=0.90000" in commands


class FakeLine(bands.Line):
    """A line whose delay depends on band and vctrl only, and which passes no edge on a clock too fast."""

    def __init__(self, settle=True):
        super().__init__(pathlib.Path("."), "", "", VDD, [1.2, 0.95, 0.85, 0.6])
        self.settle = settle
        self.batches = []

    def run(self, batch):
        self.batches.append(batch)
        result = []
        for band, periods in batch:
            delays = [(1 + 0.2 * band) * 1e-9 * (1 + 2 * (1.2 - vctrl)) for vctrl in self.voltages]
            if not self.settle:
                delays = [period * 1.3 for period in periods]
            result.append([None if period < 0.5 * delay else delay for period, delay in zip(periods, delays)])
        return result


def test_delays_rerun_until_the_clock_matches():
    line = FakeLine()
    found = line.delays([(0, [1e-9] * 4), (3, [1e-9] * 4)])
    assert found[0] == pytest.approx([1e-9, 1.5e-9, 1.7e-9, 2.2e-9])
    assert found[1] == pytest.approx([1.6e-9, 2.4e-9, 2.72e-9, 3.52e-9])
    # band 3 starts too fast, so it is slowed and then set from its own delays
    assert len(line.batches) == 3
    assert [band for band, _ in line.batches[-1]] == [3]


def test_delays_that_never_settle_fail():
    with pytest.raises(bands.spice.SimulationError):
        FakeLine(settle=False).delays([(0, [1e-9] * 4)])


def test_settled_point():
    assert bands.settled(1.0e-9, 0.95e-9)
    assert not bands.settled(1.0e-9, 0.80e-9)
    assert not bands.settled(0.80e-9, 1.0e-9)
    assert not bands.settled(1.0e-9, None)
    # a point faster than the shortest clock counts once its clock is held there
    assert bands.settled(bands.SHORTEST_PERIOD, 0.67e-9)
    assert not bands.settled(bands.SHORTEST_PERIOD * 1.01, 0.67e-9)
