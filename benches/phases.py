#!/usr/bin/env python3
"""Quadrature error of the output phases under mismatch, at the band and control voltage of lock at 800 MHz."""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from quad_dll import spice  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent
OUTPUTS = ("ph0", "ph90", "ph180", "ph270")
FREQ_MHZ = 800
# The search stops within 1 ps of one period, and the deck prints each edge to 0.01 ps.
LOCK_TOLERANCE = 1.02e-12


def output_edges(log):
    """First rising edge of ref_buf and of each output after settling, in seconds.

    The deck prints each in ps after its settling time. Returns the reference edge and the
    outputs' edges in the order of OUTPUTS; a missing or unreadable edge is an error.
    """
    found = dict(re.findall(rf"(?m)^edge (\w+) ({spice.NUMBER})\s*$", log))
    missing = [name for name in ("ref_buf",) + OUTPUTS if name not in found]
    if missing:
        raise spice.SimulationError("the search printed no edge for " + ", ".join(missing))
    return 1e-12 * float(found["ref_buf"]), [1e-12 * float(found[name]) for name in OUTPUTS]


def chain_spacings(reference, edges, period):
    """Spacings from ref_buf through ph90, ph180 and ph270 to ph0, each taken modulo the period.

    Each edge is the first after settling, so an output may show the edge of the next cycle; the
    modulo holds while each spacing is shorter than one period.
    """
    if len(edges) != len(OUTPUTS):
        raise ValueError(f"{len(OUTPUTS)} edges are needed, {len(edges)} given")
    if not period > 0:
        raise ValueError("the period must be positive")
    chain = [reference] + list(edges[1:]) + list(edges[:1])
    return [(stop - start) % period for start, stop in zip(chain[:-1], chain[1:])]


def lock_delay(reference, edges, period):
    """Delay from ref_buf to ph0 through the other outputs, which the detector holds at one period."""
    return sum(chain_spacings(reference, edges, period))


def spacing_errors(reference, edges, period):
    """Error in degrees of the spacings ph0-ph90, ph90-ph180, ph180-ph270 and ph270-ph0 against 90 degrees.

    In lock ph0 comes exactly one period after ref_buf, so ref_buf's edge stands for the ph0 edge
    ahead of ph90. The four spacings are scaled together to one period. The stages' delays scale
    together with vctrl, so this takes the search's last miss of up to 1 ps out of each spacing
    to first order, where it would otherwise land whole on ph0-ph90.
    """
    spacings = chain_spacings(reference, edges, period)
    total = sum(spacings)
    return [spacing / total * 360.0 - 90.0 for spacing in spacings]


def quad_error(errors):
    """Largest absolute spacing error."""
    if not errors:
        raise ValueError("no spacing errors")
    return max(abs(error) for error in errors)


def figures(log, period):
    """The bench's figures from the search's log; fails unless ref_buf to ph0 ended within LOCK_TOLERANCE of one period."""
    reference, edges = output_edges(log)
    delay = lock_delay(reference, edges, period)
    if abs(delay - period) > LOCK_TOLERANCE:
        raise spice.SimulationError(f"the search ended {1e12 * (delay - period):.2f} ps from one period")
    errors = spacing_errors(reference, edges, period)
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
