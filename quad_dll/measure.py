"""Edge and cycle measurements on simulated clock waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the asked figure."""


def crossings(time, volts, level, rising=True):
    """Times at which a waveform crosses a level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and voltage must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")

    above = volts >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def last_edges(edges, count, before):
    """The last `count` edges at or before a time; fails if there are fewer."""
    edges = np.asarray(edges, dtype=float)
    chosen = edges[edges <= before][-count:]
    if len(chosen) < count:
        raise MeasureError(f"only {len(chosen)} edges before {before:.4g} s, {count} needed")
    return chosen


def nearest_offsets(reference, edges):
    """Each edge's offset from the nearest reference edge (edge minus reference)."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(reference) == 0 or len(edges) == 0:
        raise MeasureError("no edges to pair")
    offsets = edges[:, None] - reference[None, :]
    return offsets[np.arange(len(edges)), np.argmin(np.abs(offsets), axis=1)]


def hold_error(reference, feedback):
    """Largest phase error, in seconds, of feedback edges against the nearest reference edge."""
    offsets = nearest_offsets(reference, feedback)
    return float(offsets[np.argmax(np.abs(offsets))])


def spacing_errors(phases, period):
    """Error in degrees of each of the spacings between consecutive phases, taken in order round the cycle.

    `phases` lists the rising edges of each output in phase order (0, 90, 180, 270 degrees), over the same cycles.
    The spacing from output k to output k+1 is averaged over every edge of output k, and the last output is
    measured against the first one's next edge.
    """
    count = len(phases)
    if count < 2:
        raise MeasureError("two or more phases are needed")
    step = 360.0 / count
    errors = []
    for k in range(count):
        start = np.asarray(phases[k], dtype=float)
        stop = np.asarray(phases[(k + 1) % count], dtype=float)
        if len(start) == 0 or len(stop) == 0:
            raise MeasureError(f"phase {k} or its successor has no edges")
        index = np.searchsorted(stop, start, side="right")
        keep = index < len(stop)
        if not np.any(keep):
            raise MeasureError(f"phase {k} has no later edge of its successor")
        spacing = stop[index[keep]] - start[keep]
        errors.append(float(np.mean(spacing)) / period * 360.0 - step)
    return errors


def duty(rising, falling, start, stop):
    """Mean duty cycle in percent over whole cycles between two times, from rising to rising edge."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 2:
        raise MeasureError("fewer than two rising edges in the window")
    highs = []
    for begin, end in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > begin) & (falling < end)]
        if len(fall) != 1:
            raise MeasureError(f"cycle at {begin:.4g} s has {len(fall)} falling edges")
        highs.append((fall[0] - begin) / (end - begin))
    return 100.0 * float(np.mean(highs))


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply over a window, from its source current (SPICE sign: negative out of +)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the power window")
    energy = np.trapezoid(-current[inside] * volts, time[inside])
    return float(energy / (time[inside][-1] - time[inside][0]))
