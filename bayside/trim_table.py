"""Production trim of a set of mismatch samples, written as a table of codes."""

import argparse
import csv
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import corners, macro, netlist, spice, trim
from .trim_bench import trim_memo

CORNERS = ("tt", "ss_hot", "ff_cold")


def prepare(folder, corner, seed):
    """The header and cell netlist that signoff would hand the trim bench."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temp = corners.get(corner).vdd, corners.get(corner).temp
    (folder / "header.spice").write_text(spice.header(corner, seed=seed))
    (folder / "cells.spice").write_text(netlist.cell_text())
    return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp), "SIGNOFF_SEED": str(seed)}


def one(job):
    corner, seed, root = job
    environ = prepare(Path(root) / f"{corner}_{seed}", corner, seed)
    try:
        setting = macro.Setting(environ)
        offset = trim_memo(setting)
        found = trim.figures(offset)
    except (spice.SimulationError, trim.TrimError) as error:
        return {"corner": corner, "sample": seed, "error": str(error)}
    return {"corner": corner, "sample": seed, **{name: found[name] for name in ("code", "lsb_mv", "untrimmed_mv", "trimmed_mv")}}


def main():
    parser = argparse.ArgumentParser(description="trim mismatch samples at their own process corner, 1.2 V and 27 C")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", type=Path, default=Path("build/trim/codes.csv"))
    args = parser.parse_args()
    jobs = [(corner, seed, str(args.out.parent)) for corner in args.corners.split(",") for seed in range(1, args.samples + 1)]
    rows = []
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for row in pool.map(one, jobs):
            print(f"{row['corner']} sample {row['sample']}: " + (row.get("error") or f"code {row['code']}, trimmed {row['trimmed_mv']:.3f} mV"))
            rows.append(row)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    names = ["corner", "sample", "code", "lsb_mv", "untrimmed_mv", "trimmed_mv", "error"]
    with open(args.out, "w", newline="") as stream:
        writer = csv.DictWriter(stream, names)
        writer.writeheader()
        writer.writerows(rows)
    failed = sum("error" in row for row in rows)
    print(f"wrote {len(rows)} samples to {args.out}; {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
