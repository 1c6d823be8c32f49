#!/usr/bin/env python3
"""Band bench: every band code of the line alone, at the window thresholds and across mid-window."""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from quad_dll import measure, spice  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent
BANDS = 16

# Three sigma of each threshold under mismatch, held by the window_low_mismatch and
# window_high_mismatch rows. The band edges are taken this far inside the measured thresholds.
LOW_OFFSET = 0.036
HIGH_OFFSET = 0.021

MID_STEP = 0.05
# Against 50 steps a cycle and twelve edges, 40 steps and the fifth edge moved no delay by more
# than 0.22% (ff, bands 0 and 15 at both thresholds), for a quarter less run time.
STEPS_PER_CYCLE = 40
# Each operating point is a transient of its own from the operating point of the circuit. The line
# needs five clock edges to settle within 0.4%, so the fifth is measured. A step of vctrl within one
# run settles more slowly than that, through the bias.
EDGES = 5
EDGE_TIME = 40e-12
# Once settled, a clock 15% off the line's own frequency moves its delay by under 1%.
CLOCK_TOLERANCE = 0.15
# The drawn line at ff passes no clock at its own delay in band 0 near the top of the window (about
# 670 ps), so no clock runs faster than 1.2 GHz. A point faster than that is measured on the 1.2 GHz
# clock, and its frequency is the line's delay, above any the loop is asked to lock to.
SHORTEST_PERIOD = 1 / 1.2e9
ATTEMPTS = 3

# Band 0 delays at the four operating points, and band 15 over band 0, for each process. They only
# set the first clock of each run, so a stale entry costs a rerun and changes no figure.
START = {"ss": ([1.15e-9, 1.30e-9, 1.42e-9, 1.74e-9], 2.6),
         "tt": ([0.90e-9, 1.08e-9, 1.19e-9, 1.54e-9], 2.4),
         "ff": ([0.67e-9, 0.84e-9, 0.95e-9, 1.05e-9], 2.5)}


def thresholds(log):
    """Inner crossings of the window comparator, moved inward by the offset allowance."""
    low = spice.value(log, "v_low_inner") + LOW_OFFSET
    high = spice.value(log, "v_high_inner") - HIGH_OFFSET
    if not 0 < low < high:
        raise spice.SimulationError(f"window thresholds out of order: {low:.3f} V and {high:.3f} V")
    return low, high


def operating_points(low, high):
    """Control voltages of each band: high threshold, a pair about mid-window, low threshold."""
    middle = (low + high) / 2
    return [high, middle + MID_STEP, middle - MID_STEP, low]


def transient(index, band, vctrl, period, vdd):
    """ngspice commands for one operating point, which write the taps to point_<index>.txt."""
    clock = [(0.0, 0.0)]
    for edge in range(EDGES):
        rise = (edge + 0.1) * period
        clock += [(rise, 0.0), (rise + EDGE_TIME, vdd), (rise + period / 2, vdd), (rise + period / 2 + EDGE_TIME, 0.0)]
    step = period / STEPS_PER_CYCLE
    lines = [f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}" for bit in (3, 2, 1, 0)]
    lines += [f"alter vvc dc={vctrl:.5f}",
              "alter @vclk[pwl] = [ " + " ".join(f"{t:.6e} {v:.4f}" for t, v in clock) + " ]",
              f"tran {step:.4e} {stop_time(period):.6e} 0 {step:.4e}",
              f"wrdata point_{index:02d}.txt v(t0) v(p1) v(p2) v(p3) v(p4)",
              "destroy all"]
    return "\n".join(lines)


def stop_time(period):
    """End of a run, which leaves the last edge 1.6 periods to get from the clock to p4."""
    return (EDGES + 0.7) * period


def chain_delay(time, taps, start, stop, level):
    """Delay from the first t0 rising edge in [start, stop) through each stage in turn to p4.

    Each tap's edge is the first one after the previous tap's, so every stage must be shorter than a
    period. The p4 edge must also fall before `stop`.
    """
    edges = measure.crossings(time, taps[0], level)
    edges = edges[(edges >= start) & (edges < stop)]
    if len(edges) == 0:
        raise measure.MeasureError(f"no t0 edge between {start:.4g} and {stop:.4g} s")
    first = at = edges[0]
    for stage, wave in enumerate(taps[1:], 1):
        later = measure.crossings(time, wave, level)
        later = later[later > at]
        if len(later) == 0:
            raise measure.MeasureError(f"no edge at stage {stage} after {at:.4g} s")
        at = later[0]
    if at >= stop:
        raise measure.MeasureError(f"the edge left stage 4 at {at:.4g} s, after the run ended")
    return at - first


def read_taps(path):
    """Time and the five taps t0, p1 to p4 that the deck wrote."""
    try:
        data = np.genfromtxt(path, names=True)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if data.dtype.names is None or len(data.dtype.names) != 6 or data.ndim != 1 or len(data) < 10:
        raise measure.MeasureError(f"{path} does not hold time and five taps")
    return data[data.dtype.names[0]], [data[name] for name in data.dtype.names[1:]]


def point_delay(time, taps, period, level):
    """Four-stage delay of the last clock edge of a run; None if it did not get through before the end.

    A clock too fast for the line gives None, so the caller slows it.
    """
    try:
        return chain_delay(time, taps, (EDGES - 1) * period, stop_time(period), level)
    except measure.MeasureError:
        return None


def delay_gain(delays):
    """Delay gain at mid-window in s/V, positive when the delay falls as vctrl rises."""
    return (delays[2] - delays[1]) / (2 * MID_STEP)


def band_edges(delays):
    """Lowest and highest frequency of a band, from its delays at the low and high thresholds."""
    return 1 / delays[3], 1 / delays[0]


def overlap_pct(edges):
    """Smallest overlap of adjacent bands as a share of the narrower span, in percent.

    `edges` lists (lowest, highest) frequency per band in code order. A gap gives a negative share.
    """
    if len(edges) < 2:
        raise measure.MeasureError("two or more bands are needed")
    shares = []
    for (low_a, high_a), (low_b, high_b) in zip(edges, edges[1:]):
        if not (0 < low_a < high_a and 0 < low_b < high_b):
            raise measure.MeasureError(f"band span out of order: {low_a:.4g} to {high_a:.4g}, {low_b:.4g} to {high_b:.4g}")
        common = min(high_a, high_b) - max(low_a, low_b)
        shares.append(100 * common / min(high_a - low_a, high_b - low_b))
    return min(shares)


class Line:
    """The line alone at one corner. One ngspice session runs a transient for each operating point of a batch."""

    def __init__(self, folder, header, netlist, vdd, voltages):
        self.folder, self.header, self.netlist, self.vdd, self.voltages = folder, header, netlist, vdd, voltages
        self.sessions = 0

    def run(self, batch):
        """Delays at each operating point for each (band, periods) of a batch."""
        folder = self.folder / f"session_{self.sessions:02d}"
        self.sessions += 1
        points = [(band, vctrl, period) for band, periods in batch for vctrl, period in zip(self.voltages, periods)]
        commands = "\n".join(transient(index, *point, self.vdd) for index, point in enumerate(points))
        deck = spice.compose(BENCHES / "bands.sp", {}, self.header, self.netlist)
        deck, count = re.subn(r"(?m)^\.endc\s*$", lambda match: commands + "\n" + match[0], deck)
        if count != 1:
            raise spice.SimulationError("the bands deck needs exactly one .endc")
        spice.run(deck, folder, "line")
        delays = [point_delay(*read_taps(folder / f"point_{index:02d}.txt"), period, self.vdd / 2)
                  for index, (_, _, period) in enumerate(points)]
        count = len(self.voltages)
        return [delays[start:start + count] for start in range(0, len(delays), count)]

    def delays(self, guesses):
        """Delays of each band from its guessed periods, rerun until every clock is within CLOCK_TOLERANCE."""
        periods, found = dict(guesses), {}
        for _ in range(ATTEMPTS):
            batch = [(band, periods[band]) for band in periods if band not in found]
            for (band, tried), delays in zip(batch, self.run(batch)):
                # an edge that did not get through means a clock too fast for the line
                periods[band] = [period * 2 if delay is None else max(delay, SHORTEST_PERIOD)
                                 for period, delay in zip(tried, delays)]
                if all(settled(period, delay) for period, delay in zip(tried, delays)):
                    found[band] = delays
            if len(found) == len(periods):
                return [found[band] for band in periods]
        missing = ", ".join(str(band) for band in periods if band not in found)
        raise spice.SimulationError(f"the clock did not settle within {CLOCK_TOLERANCE:.0%} of the line in band {missing}")


def settled(period, delay):
    """Whether a point's clock was close enough to the line's delay, or held at the shortest period."""
    if delay is None:
        return False
    return abs(period / delay - 1) < CLOCK_TOLERANCE or (period == SHORTEST_PERIOD and delay < period)


def start_periods(process):
    """First clock period of every band at each operating point, in band order."""
    fast, ratio = START.get(process, START["tt"])
    return [(band, [max(period * (1 + (ratio - 1) * band / (BANDS - 1)), SHORTEST_PERIOD) for period in fast])
            for band in range(BANDS)]


def main():
    folder = pathlib.Path(spice.setting("SIGNOFF_DIR"))
    header, netlist = spice.setting("SIGNOFF_HEADER"), spice.setting("SIGNOFF_NETLIST")
    vdd = float(spice.setting("SIGNOFF_VDD"))

    window = spice.compose(BENCHES / "vctrl_window.sp", {}, header, netlist)
    low, high = thresholds(spice.run(window, folder / "window", "window"))
    print(f"v_low_edge = {low:.4f}")
    print(f"v_high_edge = {high:.4f}")

    line = Line(folder, header, netlist, vdd, operating_points(low, high))
    found = line.delays(start_periods(os.environ.get("SIGNOFF_PROCESS", "tt")))

    edges = [band_edges(delays) for delays in found]
    for band, ((slowest, fastest), delays) in enumerate(zip(edges, found)):
        print(f"band {band:2d}: {slowest / 1e6:7.1f} to {fastest / 1e6:7.1f} MHz, "
              f"mid-window {2e-6 / (delays[1] + delays[2]):7.1f} MHz, {delay_gain(delays) * 1e9:.3f} ns/V")
    for delays in found:
        print(f"k_dl_ns_per_v = {delay_gain(delays) * 1e9:.4f}")
    print(f"f_low_mhz = {edges[-1][0] / 1e6:.2f}")
    print(f"f_high_mhz = {edges[0][1] / 1e6:.2f}")
    print(f"overlap_pct = {overlap_pct(edges):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"bands: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
