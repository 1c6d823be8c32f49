#!/usr/bin/env python3
"""Monitor reading of a run at the bench's step limit against a run of the same point at four times the steps."""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from quad_dll.spice import NUMBER  # noqa: E402

# largest move allowed, in the figure's own unit: a hundredth of the reading and of the delay step
TOLERANCES = {"sigma_read_ps": 0.1, "delay_step_ps": 0.2}
# The ring periods are shown beside the logic's counts, because a count moves by one for well under
# a picosecond of ring period and then moves the delay step by about 0.4 ps.
SHOWN = ("centre_code", "centre_missed", "n1", "n2", "ring1_ps", "ring2_ps", "ring1", "ring2", "sigma_drawn_ps")


class ConvergenceError(ValueError):
    """A log that lacks a figure."""


def figures(text):
    """The last value printed as 'name = number' for each name."""
    return {name: float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text)}


def compare(short, reference):
    """Rows of (figure, short value, reference value, allowed move or None) for every compared figure."""
    rows = []
    for name in SHOWN + tuple(TOLERANCES):
        if name not in short or name not in reference:
            raise ConvergenceError(f"{name} is missing from a run")
        rows.append((name, short[name], reference[name], TOLERANCES.get(name)))
    return rows


def main(short_log, reference_log):
    rows = compare(figures(pathlib.Path(short_log).read_text()), figures(pathlib.Path(reference_log).read_text()))
    within = True
    for name, short, reference, allowed in rows:
        if allowed is None:
            print(f"{name}: {short:g} against {reference:g}")
        else:
            moved = abs(short - reference)
            within &= moved <= allowed
            print(f"{name}: {short:g} against {reference:g}, moved {moved:.4f}, allowed {allowed:.4f}, "
                  f"{'within' if moved <= allowed else 'OUTSIDE'}")
    return 0 if within else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: monitor_convergence.py SHORT_LOG REFERENCE_LOG")
    try:
        sys.exit(main(*sys.argv[1:]))
    except (ConvergenceError, OSError) as error:
        print(f"monitor_convergence: {error}", file=sys.stderr)
        sys.exit(2)
