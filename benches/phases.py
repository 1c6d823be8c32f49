#!/usr/bin/env python3
"""Quadrature error of the line alone under mismatch, at the band and control voltage of lock at 800 MHz."""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from quad_dll import spice  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent
TAPS = ("t0", "p1", "p2", "p3", "p4")
FREQ_MHZ = 800
LOCK_TOLERANCE = 1e-12


def tap_edges(log):
    """First rising edge of each tap after settling, as the deck printed them; a missing tap is an error."""
    found = dict(re.findall(rf"(?m)^edge (\w+) ({spice.NUMBER})\s*$", log))
    missing = [tap for tap in TAPS if tap not in found]
    if missing:
        raise spice.SimulationError("the search printed no edge for " + ", ".join(missing))
    return [float(found[tap]) for tap in TAPS]


def spacing_errors(edges, period):
    """Error in degrees of each of the four spacings t0-p1, p1-p2, p2-p3 and p3-p4 against 90 degrees.

    Each edge is the first after settling, so a tap may show the edge of the next cycle; every spacing
    is taken modulo the period, which holds while each stage is shorter than one period.
    """
    if len(edges) != len(TAPS):
        raise ValueError(f"{len(TAPS)} edges are needed, {len(edges)} given")
    if not period > 0:
        raise ValueError("the period must be positive")
    errors = []
    for start, stop in zip(edges[:-1], edges[1:]):
        spacing = (stop - start) % period
        errors.append(spacing / period * 360.0 - 90.0)
    return errors


def quad_error(errors):
    """Largest absolute spacing error."""
    if not errors:
        raise ValueError("no spacing errors")
    return max(abs(error) for error in errors)


def figures(log, period):
    """The bench's figures from the search's log; fails unless the search ended within 1 ps of one period."""
    delay = spice.value(log, "delay_ps") * 1e-12
    if abs(delay - period) > LOCK_TOLERANCE:
        raise spice.SimulationError(f"the search ended {1e12 * (delay - period):.2f} ps from one period")
    errors = spacing_errors(tap_edges(log), period)
    return {
        "band": spice.value(log, "band"),
        "vctrl": spice.value(log, "vctrl"),
        "delay_ps": delay * 1e12,
        "points": len(re.findall(r"(?m)^point ", log)),
        "spacing_deg": errors,
        "quad_error_deg": quad_error(errors),
    }


def main():
    folder = pathlib.Path(spice.setting("SIGNOFF_DIR"))
    header, netlist = spice.setting("SIGNOFF_HEADER"), spice.setting("SIGNOFF_NETLIST")
    text = spice.compose(BENCHES / "phases.sp", {"freq_mhz": FREQ_MHZ}, header, netlist)
    log = spice.run(text, folder, "phases")

    found = figures(log, 1e-6 / FREQ_MHZ)
    print(f"band = {found['band']:.0f}")
    print(f"vctrl = {found['vctrl']:.4f}")
    print(f"delay_ps = {found['delay_ps']:.2f}")
    print(f"points = {found['points']}")
    for number, error in enumerate(found["spacing_deg"], 1):
        print(f"spacing{number}_deg = {error:.3f}")
    print(f"quad_error_deg = {found['quad_error_deg']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"phases: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"cpu_minutes = {spice.cpu_minutes():.3f}")
