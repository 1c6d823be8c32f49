#!/usr/bin/env python3
"""Power bench: the whole IP in lock with each block on its own supply, monitor idle."""

import importlib.util
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from quad_dll import spice  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent
BLOCKS = ("rx", "dcc", "line", "line_bias", "buffers", "ref_buffer", "tap_loads", "pfd", "pump",
          "lock_window", "vctrl_window", "divider", "bias", "monitor")
# The window must lie in lock: a feedback edge further than the lock window W from the reference
# fails the run. The loop on the drawn line still rings by 10 to 25 ps after lock.
LOCK_TOLERANCE_PS = 35


def loop_bench():
    """The loop bench's module, whose preset search this bench shares."""
    found = importlib.util.spec_from_file_location("loop_bench", BENCHES / "loop.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def block_powers(log):
    """Each block's supply power in mW as the deck printed it; a missing block is an error."""
    return {block: spice.value(log, f"power_{block}_mw") for block in BLOCKS}


def lock_error_ps(reference, feedback, period):
    """Feedback edge against the nearest reference edge in ps, positive when the feedback is late."""
    if not period > 0:
        raise ValueError("the period must be positive")
    offset = (feedback - reference + period / 2) % period - period / 2
    return offset * 1e12


def main():
    folder = pathlib.Path(spice.setting("SIGNOFF_DIR"))
    header, netlist = spice.setting("SIGNOFF_HEADER"), spice.setting("SIGNOFF_NETLIST")
    vdd = float(spice.setting("SIGNOFF_VDD"))
    freq_mhz = float(spice.setting("SIGNOFF_FREQ_MHZ"))
    duty_in = float(spice.setting("SIGNOFF_DUTY_IN_PCT"))
    period = 1e-6 / freq_mhz

    loop = loop_bench()
    line = loop.Line(folder, header, netlist, freq_mhz)
    band, vctrl, _, _ = loop.preset(line, period, 0)
    print(f"band = {band}")
    print(f"vctrl_start = {vctrl:.4f}")

    params = {"freq_mhz": freq_mhz, "duty_in_pct": duty_in, "vdd": vdd, "band": band, "vctrl_start": f"{vctrl:.5f}"}
    log = spice.run(spice.compose(BENCHES / "power.sp", params, header, netlist), folder, "power")
    powers = block_powers(log)
    for block, power in powers.items():
        print(f"power_{block}_mw = {power:.4f}")
    print(f"total_mw = {sum(powers.values()):.4f}")

    error = lock_error_ps(spice.value(log, "ref_edge"), spice.value(log, "fb_edge"), period)
    print(f"lock_error_ps = {error:.3f}")
    print(f"vctrl_end = {spice.value(log, 'vctrl_end'):.4f}")
    if abs(error) > LOCK_TOLERANCE_PS:
        raise spice.SimulationError(f"ph0 ends {error:.1f} ps from the reference, so the window is not in lock")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
