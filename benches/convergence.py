#!/usr/bin/env python3
"""Loop figures of a short run against a reference run of the same point."""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from quad_dll.spice import NUMBER  # noqa: E402

# largest move allowed for each figure, in its own unit
TOLERANCES = {"hold_error_ps": 0.5, "quad_error_deg": 0.1, "duty_pct": 0.1}


class ConvergenceError(ValueError):
    """A log that lacks a figure or holds a different count of values."""


def figures(text):
    """Every value printed as 'name = number', grouped by name in the order printed."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text):
        found.setdefault(name, []).append(float(value))
    return found


def compare(short, reference):
    """Rows of (figure, largest difference, allowed difference, within) for the compared figures."""
    rows = []
    for name in TOLERANCES:
        if name not in short or name not in reference:
            raise ConvergenceError(f"{name} is missing from a run")
        if len(short[name]) != len(reference[name]):
            raise ConvergenceError(f"{name} has {len(short[name])} values against {len(reference[name])}")
        moved = max(abs(a - b) for a, b in zip(short[name], reference[name]))
        rows.append((name, moved, TOLERANCES[name], moved <= TOLERANCES[name]))
    return rows


def main(short_log, reference_log):
    rows = compare(figures(pathlib.Path(short_log).read_text()), figures(pathlib.Path(reference_log).read_text()))
    for name, moved, allowed, within in rows:
        print(f"{name}: moved {moved:.4f}, allowed {allowed:.4f}, {'within' if within else 'OUTSIDE'}")
    return 0 if all(row[3] for row in rows) else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: convergence.py SHORT_LOG REFERENCE_LOG")
    try:
        sys.exit(main(*sys.argv[1:]))
    except (ConvergenceError, OSError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        sys.exit(2)
