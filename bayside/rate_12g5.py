"""Transistor and model eyes at 12.5 Gb/s."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot")
BENCH = ("eye_mv", "bit_errors", "bits_compared", "rise_ps", "fall_ps", "swing_mv")
MODEL = ("eye_12g5_mv", "divides_12g5", "retimes_12g5")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class RecordError(RuntimeError):
    """A log of the run is missing or lacks a figure that every run prints."""


def figures(path):
    """Every 'name = number' line of a log, and the log's other lines."""
    if not path.is_file():
        raise RecordError(f"no log {path}")
    found, other = {}, []
    for line in path.read_text().split("\n"):
        if match := FIGURE.match(line.strip()):
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise RecordError(f"{path}: {line.strip()!r} is not a number") from None
            if not math.isfinite(found[match[1]]):
                raise RecordError(f"{path}: {line.strip()!r} is not finite")
        elif line.strip():
            other.append(line.strip())
    return found, other


def corner(folder, name):
    """The bench's and the model's figures at one corner, with the reason where edges are missing."""
    bench, notes = figures(folder / "spec/prbs_12g5" / name / "post.log")
    if failed := [line for line in notes if line.startswith("prbs record failed")]:
        raise RecordError(f"{name}: {failed[0]}")
    if missing := [key for key in BENCH[:3] if key not in bench]:
        raise RecordError(f"{name}: the prbs_12g5 log lacks {', '.join(missing)}")
    edges = [line for line in notes if line.startswith("no edge times")]
    model, _ = figures(folder / "spec/model" / name / "command.log")
    if missing := [key for key in MODEL if key not in model]:
        raise RecordError(f"{name}: the model log lacks {', '.join(missing)}")
    return bench, model, edges[0] if edges else ""


def retimed(model):
    """What the model's block run did at 12.5 GHz."""
    return "yes" if model["retimes_12g5"] else "no" if model["divides_12g5"] else "does not divide"


def row(name, bench, model):
    def value(key, unit=""):
        return f"{bench[key]:.2f}{unit}" if key in bench else "none"

    cells = [name, f"{bench['eye_mv']:.2f}", f"{bench['bit_errors']:.0f} of {bench['bits_compared']:.0f}",
             value("rise_ps"), value("fall_ps"), value("swing_mv"), f"{model['eye_12g5_mv']:.2f}", retimed(model)]
    return "| " + " | ".join(cells) + " |"


def main():
    parser = argparse.ArgumentParser(description="the transistor eye at 12.5 Gb/s beside the model's")
    parser.add_argument("folder", type=Path, help="the run folder of make prbs-12g5")
    args = parser.parse_args()
    lines = ["| Corner | Transistor eye (mV) | Bit errors | Rise (ps) | Fall (ps) | Swing (mV) "
             "| Model eye_12g5 (mV) | Model block run retimes |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    failed, notes = [], []
    for name in CORNERS:
        try:
            bench, model, edges = corner(args.folder, name)
        except RecordError as error:
            failed.append(str(error))
            lines.append(f"| {name} | failed | | | | | | |")
            continue
        lines.append(row(name, bench, model))
        if edges:
            notes.append(f"{name}: {edges}")
    text = "\n".join(lines + ([""] + notes if notes else [])) + "\n"
    print(text)
    (args.folder / "rate_12g5.md").write_text(text)
    for error in failed:
        print(f"prbs-12g5 failed: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
