#!/usr/bin/env python3
"""Tuning curves of every band from the band bench's printed figures, one panel a corner."""

import os
import pathlib
import re
import sys

os.environ.setdefault("MPLCONFIGDIR", str(pathlib.Path(__file__).resolve().parents[1] / "build" / "matplotlib"))

BAND = re.compile(r"^band\s+(\d+):\s+([\d.]+) to\s+([\d.]+) MHz, mid-window\s+([\d.]+) MHz, [\d.]+ ns/V$")


class PlotError(ValueError):
    """A band bench log that cannot give the curves."""


def curves(log):
    """Window edges and, for each band, its frequency in MHz at the low edge, mid-window and the high edge."""
    def edge(name):
        found = re.findall(rf"(?m)^{name} = ([\d.]+)$", log)
        if len(found) != 1:
            raise PlotError(f"the log gives {len(found)} values of {name}, not one")
        return float(found[0])

    low, high = edge("v_low_edge"), edge("v_high_edge")
    if not 0 < low < high:
        raise PlotError(f"window edges {low} and {high} V are out of order")
    bands = {}
    for line in log.splitlines():
        if not line.startswith("band "):
            continue
        match = BAND.match(line.strip())
        if not match:
            raise PlotError(f"unreadable band line: {line.strip()!r}")
        band, slowest, fastest, middle = int(match[1]), float(match[2]), float(match[3]), float(match[4])
        if not slowest < middle < fastest:
            raise PlotError(f"band {band} is not faster at a higher control voltage: {line.strip()!r}")
        bands[band] = (slowest, middle, fastest)
    if sorted(bands) != list(range(16)):
        raise PlotError(f"the log gives bands {sorted(bands)}, not 0 to 15")
    return (low, (low + high) / 2, high), bands


def main(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    logs = {path.parent.name: path.read_text() for path in sorted(pathlib.Path(folder).glob("*/command.log"))}
    if not logs:
        raise PlotError(f"no band bench run under {folder}")
    figure, axes = pyplot.subplots(1, len(logs), figsize=(3.2 * len(logs), 3.4), sharey=True, squeeze=False)
    for axis, (corner, log) in zip(axes[0], logs.items()):
        volts, bands = curves(log)
        for band, points in bands.items():
            axis.plot(volts, points, color=pyplot.cm.viridis(band / 15), linewidth=1)
        axis.axhspan(570, 840, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    axes[0][0].set_ylabel("clock locked (MHz)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_bands.py BANDS_RUN_FOLDER OUTPUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except (PlotError, OSError) as error:
        sys.exit(f"plot_bands: {error}")
