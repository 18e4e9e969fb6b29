"""Eye diagram of a prbs record, folded on the select edges at the measured sampling phase."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import eye, prbs


def main():
    parser = argparse.ArgumentParser(description="plot the eye of a prbs bench record")
    parser.add_argument("table", type=Path, help="prbs.txt written by the prbs bench")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="", help="the corner, put ahead of the eye and rise time")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    table = eye.read_table(args.table, eye.COLUMNS)
    figures = eye.measure(table, prbs.prbs7(prbs.BITS), args.vdd)
    time, differential = table["time"], table["outp"] - table["outn"]
    edges, _ = eye.select_edges(time, table["mp"] - table["mn"], prbs.TCK0, prbs.UI)
    centre = figures["sample_phase_ps"] * 1e-12

    # fold two UIs around each sampling instant
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    offsets = np.linspace(-prbs.UI, prbs.UI, 201)
    for edge in edges[(edges >= eye.START) & (edges + 2 * prbs.UI <= time[-1])]:
        axes.plot(offsets * 1e12, np.interp(edge + centre + offsets, time, differential) * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(f"{args.title + ': ' if args.title else ''}eye {figures['eye_mv']:.0f} mV, rise {figures.get('rise_ps', float('nan')):.1f} ps")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
