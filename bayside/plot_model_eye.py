"""Long model eyes at tt and at the worst corner, from the model bench's folded traces."""

import argparse
import sys
from pathlib import Path

import numpy as np


class PlotError(RuntimeError):
    pass


def load(folder):
    """{corner: (time, traces, eye)} from each corner's eye_long.npz under the model runs' folder."""
    found = {}
    for path in sorted(Path(folder).glob("*/eye_long.npz")):
        with np.load(path) as data:
            found[path.parent.name] = (data["time"], data["traces"], float(data["eye"]))
    if "tt" not in found:
        raise PlotError(f"no model record at tt under {folder}")
    return found


def draw(time, traces, eye_mv, title, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    offsets = (time - time[-1] / 2) * 1e12
    axes.plot(offsets, traces.T * 1e3, color="tab:blue", linewidth=0.3, alpha=0.08)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(f"{title}: PRBS15 model eye {eye_mv:.0f} mV")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="plot the long model eyes at tt and at the worst corner")
    parser.add_argument("runs", type=Path, help="the model bench's folder of a signoff run (spec/model)")
    parser.add_argument("output", type=Path, help="folder for the PNGs")
    args = parser.parse_args()
    try:
        found = load(args.runs)
    except (OSError, KeyError, ValueError, PlotError) as error:
        print(f"no model eyes: {error}", file=sys.stderr)
        return 1
    worst = min(found, key=lambda corner: found[corner][2])
    for corner in dict.fromkeys(("tt", worst)):
        time, traces, eye = found[corner]
        draw(time, traces, eye * 1e3, corner, args.output / f"eye_model_{corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
