"""Datasheet of the macro, from its recorded runs."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import netlist, rate_12g5, spice, trim
from .corners import Corner

COMMAND = "make datasheet"
MODULE = "python3 -m bayside.datasheet"
CONFIG = "signoff/bayside_mux.toml"
RUN = "build/signoff/bayside_mux"
DRAWN = ("sel2", "drv", "dac")
TRIM_CORNERS = ("tt", "ss_hot", "ff_cold")
SWING_CODES = 8
SWING_CORNER = "tt"
NOISE_CORNER = "tt"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
PNG = b"\x89PNG\r\n\x1a\n"

ALL_CELLS = netlist.CELLS
NOISE_CELLS = ("bias", "sel2", "drv", "dac")
TRIM_RUN = "build/signoff/trim_sweep"
SWING_RUN = "build/signoff/swing_sweep"
NOISE_RUN = "build/signoff/noise"
FAST_RUN = "build/signoff/prbs_12g5"
TRIM_TABLE = TRIM_RUN + "/spec/trim_sweep/{corner}/trim_sweep.csv"
SWING_TABLE = f"{SWING_RUN}/spec/swing_sweep/{SWING_CORNER}/swing_sweep.csv"
NOISE_TABLE = f"{NOISE_RUN}/spec/noise/{NOISE_CORNER}/noise.csv"
CURRENT_TABLE = "build/currents/currents.csv"
PENDING = "signoff/pending"
EYE_ROWS = ("eye", "eye_model_long", "eye_model_corners", "eye_12g5")
NOISE_FIGURES = ("noise_uv", "density_5g_nv", "band_low_hz", "band_high_hz", "rsil_noise_ratio", "rppd_noise_ratio")

PINS = [
    ("VDD, VSS", "supply", "1.14 to 1.26 V", "the only supply"),
    ("CKP, CKN", "input", "CML, each side from VDD to VDD - 0.25 V",
     "10 GHz clock; it may be stopped or held in either phase with a full differential level, and div2 keeps its state. "
     "With no differential (both pins at one level) div2 runs free and DCKP and DCKN keep toggling"),
    ("D0P, D0N, D1P, D1N", "input", "CML, as the clock", "5 Gb/s data, D0 leaves first"),
    ("OUTP, OUTN", "output", "50 ohm to VDD on chip", "10 Gb/s data into a 50 ohm line"),
    ("DCKP, DCKN", "output", "CML, about VDD - 0.25 V high", "5 GHz divided clock for the data source"),
    ("IREF", "input", "100 uA into the pin", "reference current"),
    ("SW0, SW1, SW2", "input", "CMOS, static", "swing code, mid-scale 100"),
    ("T0 to T4", "input", "CMOS, static", "offset trim code, mid-scale 10000"),
]


class SourceError(RuntimeError):
    """A source is missing, unreadable or lacks a value: no datasheet is written."""

    def __init__(self, source, reason):
        super().__init__(f"{source}: {reason}")


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    values: list = field(default_factory=list)

    @property
    def limit(self):
        words = [f"at {word} {bar:g}" for word, bar in (("least", self.minimum), ("most", self.maximum)) if bar is not None]
        text = f"{' and '.join(words)} {self.unit}".strip() if words else "none"
        return text + " (stretch)" * self.stretch


def worst(values, minimum=None, maximum=None):
    """The (value, where) with the least margin to the limits, or None for a row without limits."""
    if minimum is None and maximum is None:
        return None

    def margin(pair):
        sides = ([pair[0] - minimum] if minimum is not None else []) + ([maximum - pair[0]] if maximum is not None else [])
        return min(sides)

    return min(values, key=margin)


def hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def written(path):
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, tz=datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def number(text, source):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SourceError(source, f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise SourceError(source, f"{text!r} is not a finite number")
    return value


def integer(text, source):
    try:
        return int(text)
    except (TypeError, ValueError):
        raise SourceError(source, f"{text!r} is not a whole number") from None


def read_csv(path, columns):
    """Rows of a CSV file whose header is exactly the given columns."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(path, "missing")
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise SourceError(path, f"unreadable: {error}") from None
    if not lines or lines[0] != columns:
        raise SourceError(path, f"its header is {lines[0] if lines else 'missing'}, not {columns}")
    rows = [line for line in lines[1:] if line]
    if bad := [line for line in rows if len(line) != len(columns)]:
        raise SourceError(path, f"the line {bad[0]} has {len(bad[0])} fields, not {len(columns)}")
    return rows


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise SourceError(path, "missing")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SourceError(path, f"unreadable: {error}") from None
    if not isinstance(data, dict):
        raise SourceError(path, "holds no JSON object")
    return data


def read_toml(path, root, seen=()):
    """A configuration with the files that it includes: corners, rows and cells."""
    path = Path(path)
    if path.resolve() in seen:
        raise SourceError(path, "includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SourceError(path, f"unreadable: {error}") from None
    merged = {"corner": [], "spec": [], "cells": []}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        inner = read_toml(Path(root) / name, root, (*seen, path.resolve()))
        for key in merged:
            merged[key] += inner[key]
    merged["corner"] += data.get("corner", [])
    merged["spec"] += data.get("spec", [])
    merged["cells"] += data.get("library", {}).get("cells", [])
    return merged


def pictures_exist(paths):
    for path in paths:
        if not path.is_file():
            raise SourceError(path, "missing")
        if path.read_bytes()[:8] != PNG:
            raise SourceError(path, "not a PNG picture")


@dataclass
class Sources:
    root: Path
    config: Path
    out: Path

    def path(self, relative):
        return self.root / relative


def read_rows(sources, config):
    """The specification's rows with their values from the sign-off run."""
    path = sources.path(f"{RUN}/spec/values.csv")
    rows = {}
    for entry in config["spec"]:
        try:
            rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("about", entry["name"]), entry.get("unit", ""),
                                      entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)))
        except KeyError as error:
            raise SourceError(sources.config, f"a row lacks {error}") from None
    for name, where, value, unit, _ in read_csv(path, VALUE_COLUMNS):
        if name in rows:
            if unit != rows[name].unit:
                raise SourceError(path, f"row {name} is in {unit!r}, the configuration says {rows[name].unit!r}")
            rows[name].values.append((number(value, path), where))
    if empty := [name for name, row in rows.items() if not row.values]:
        raise SourceError(path, f"no value of the rows {', '.join(empty)}")
    return rows


def netlist_label(folder, cells):
    """Which of a run's cells were simulated as their layout, from the netlists that signoff kept."""
    drawn, schematic = [], []
    for cell in cells:
        if (folder / f"{cell}.schematic.spice").is_file():
            schematic.append(cell)
        elif (folder / f"{cell}.spice").is_file():
            drawn.append(cell)
        else:
            raise SourceError(folder, f"holds no netlist of {cell}")
    if not drawn:
        return "schematic", drawn
    if not schematic:
        return "extracted layout, fingers merged", drawn
    names = ", ".join(drawn[:-1]) + f" and {drawn[-1]}" if len(drawn) > 1 else drawn[0]
    return f"schematic, with {names} extracted, fingers merged", drawn


def at_corner(row, corner, source):
    found = [value for value, where in row.values if where == corner]
    if len(found) != 1:
        raise SourceError(source, f"row {row.name} has {len(found)} values at {corner}, not one")
    return found[0]


def read_trim(sources):
    found = {}
    for corner in TRIM_CORNERS:
        path = sources.path(TRIM_TABLE.format(corner=corner))
        offsets = {}
        for code, offset in read_csv(path, ["code", "offset_mv"]):
            code = integer(code, path)
            if code in offsets:
                raise SourceError(path, f"code {code} is given twice")
            offsets[code] = number(offset, path)
        if sorted(offsets) != list(range(trim.CODES)):
            raise SourceError(path, f"holds codes {sorted(offsets)}, not 0 to {trim.TOP}")
        try:
            step = trim.lsb(lambda code: offsets[code])
        except trim.TrimError as error:
            raise SourceError(path, str(error)) from None
        found[corner] = (offsets, step, path)
    return found, netlist_label(sources.path(f"{TRIM_RUN}/netlists"), ALL_CELLS)[0]


def read_swing(sources):
    path = sources.path(SWING_TABLE)
    swings = {}
    for code, value in read_csv(path, ["code", "swing_mv"]):
        swings[integer(code, path)] = number(value, path)
    if sorted(swings) != list(range(SWING_CODES)):
        raise SourceError(path, f"holds codes {sorted(swings)}, not 0 to {SWING_CODES - 1}")
    return swings, path, netlist_label(sources.path(f"{SWING_RUN}/netlists"), ALL_CELLS)[0]


def read_noise(sources):
    path = sources.path(NOISE_TABLE)
    figures = {name: number(value, path) for name, value in read_csv(path, ["figure", "value"])}
    if missing := [name for name in NOISE_FIGURES if name not in figures]:
        raise SourceError(path, f"lacks {', '.join(missing)}")
    return figures, path, netlist_label(sources.path(f"{NOISE_RUN}/netlists"), NOISE_CELLS)[0]


def read_fast(sources):
    """The transistor prbs bench at 12.5 Gb/s and the model's eye_12g5 of make prbs-12g5, at each of its corners."""
    folder = sources.path(FAST_RUN)
    found = {}
    for corner in rate_12g5.CORNERS:
        try:
            found[corner] = rate_12g5.corner(folder, corner)
        except rate_12g5.RecordError as error:
            raise SourceError(folder, str(error)) from None
    return found, folder, netlist_label(folder / "netlists", ALL_CELLS)[0]


def read_currents(sources):
    path = sources.path(CURRENT_TABLE)
    rows = read_csv(path, ["block", "mA", "corner"])
    corners = {corner for _, _, corner in rows}
    if len(corners) != 1:
        raise SourceError(path, f"holds the corners {sorted(corners)}, not one")
    currents = {block: number(value, path) for block, value, _ in rows}
    if len(currents) != len(rows):
        raise SourceError(path, "names a block twice")
    if missing := [name for name in ("sum", "supply") if name not in currents]:
        raise SourceError(path, f"lacks {', '.join(missing)}")
    if len(currents) < 3:
        raise SourceError(path, "holds no block")
    return currents, corners.pop(), path


def read_pending(sources):
    """The open items, a key and its reason a line; a missing list fails, an empty one has nothing open."""
    path = sources.path(PENDING)
    if not path.is_file():
        raise SourceError(path, "is missing")
    items = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise SourceError(path, f"line {line_number} has a key and no reason")
        items.append((fields[0], fields[1].strip()))
    return items


@dataclass
class Drawn:
    area: float
    verdict: str
    path: Path
    report: dict

    @property
    def own_rows(self):
        """The spec items of the cell's own run, each cut to its worst value."""
        items = check_of(self.report, "spec").get("items", [])
        shown = [f"{item['name']}: {str(item.get('text', '')).split('; ')[0]}" for item in items
                 if isinstance(item, dict) and "name" in item and "/" not in item["name"] and item["name"] != "run"]
        return "; ".join(shown).replace("|", "\\|") or "not recorded"


def read_drawn(sources):
    """Area, verdict and own rows of each drawn cell, from the report of its own sign-off run."""
    found = {}
    for cell in DRAWN:
        path = sources.path(f"build/signoff/{cell}/report.json")
        report = read_json(path)
        figures, verdict = report.get("figures", {}), report.get("verdict")
        if not isinstance(figures, dict) or f"{cell}.area_um2" not in figures or verdict is None:
            raise SourceError(path, f"lacks the figure {cell}.area_um2 or the verdict")
        found[cell] = Drawn(number(figures[f"{cell}.area_um2"], path), verdict, path, report)
    return found


def check_of(report, name):
    checks = report.get("checks")
    found = checks.get(name) if isinstance(checks, dict) else None
    return found if isinstance(found, dict) else {}


def check_making(report, figure):
    """The check whose figures hold the named one."""
    checks = report.get("checks")
    if not isinstance(checks, dict):
        return None
    return next((name for name, result in checks.items() if isinstance(result, dict) and figure in result.get("figures", {})), None)


def signoff_command(config, report):
    """The sign-off run that wrote a report, as far as the report records it."""
    release = report.get("release")
    text = f"`signoff run {config}{' --release' * (release is True)}`"
    if not isinstance(release, bool):
        text += ", release flag not recorded"
    if isinstance(report.get("version"), str):
        text += f", signoff {report['version']}"
    return text


def check_time(report, name):
    seconds = check_of(report, name).get("seconds") if name else None
    if not isinstance(seconds, (int, float)) or isinstance(seconds, bool):
        return "not recorded"
    return f"{name} check, {seconds:g} s"


def hashed_inputs(report, root):
    """Whether the project files that a sign-off run read still hold what it hashed."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        return "not recorded"

    def digest(name):
        path = Path(root) / name
        return hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else None

    changed = [name for name, recorded in inputs.items() if digest(name) != recorded]
    read = "project file that it read" if len(inputs) == 1 else f"{len(inputs)} project files that it read"
    if not changed:
        return f"not recorded; the {read} {'is' if len(inputs) == 1 else 'are'} unchanged"
    names = ", ".join(changed[:4]) + f" and {len(changed) - 4} more" * (len(changed) > 4)
    verb = "has" if len(changed) == 1 else "have"
    share = "the" if len(changed) == len(inputs) else f"{len(changed)} of the"
    return f"not recorded; {share} {read} {verb} changed since ({names})"


def fault_rows(config, report):
    """The planted faults of a sign-off run, as its faults check reports them."""
    outcome = {"pass": "caught", "fail": "not caught", "error": "did not run"}
    return [(item["name"], f"`{config}`", outcome.get(item.get("status"), str(item.get("status"))),
             str(item.get("text", "")).replace("|", "\\|"))
            for item in check_of(report, "faults").get("items", []) if isinstance(item, dict) and "name" in item]


def revision():
    """The project's revision now, and whether tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT, capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SourceError("git", f"can't read the revision: {error}") from None
    return head.stdout.strip() + " with uncommitted changes" * bool(status.stdout.strip())


def draw_eye(table, picture, corner):
    """One eye picture from a prbs record, by plot_eye."""
    if not table.is_file():
        raise SourceError(table, "missing")
    title = f"{corner.name}, {corner.vdd:g} V, {corner.temp:g} C"
    done = subprocess.run([sys.executable, "-m", "bayside.plot_eye", str(table), str(picture), "--vdd", f"{corner.vdd:g}",
                           "--title", title], cwd=spice.ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not picture.is_file():
        lines = (done.stderr or done.stdout).strip().split("\n")
        raise SourceError(table, f"plot_eye failed: {lines[-1]}")


def draw_plots(folder, trim_found, swings, currents, corners_table):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # plot the trim transfer
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for corner, (offsets, _, _) in trim_found.items():
        known = corners_table[corner]
        axes.plot(list(offsets), list(offsets.values()), marker=".", linewidth=0.8, label=f"{known.process}, {known.passives} passives")
    axes.set_xlabel("trim code T")
    axes.set_ylabel("output offset (mV)")
    axes.set_title("offset at 1.2 V and 27 C")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(folder / "datasheet_trim.png")
    pyplot.close(figure)

    # plot the swing against SW
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(list(swings), list(swings.values()), marker="o", linewidth=0.8)
    axes.set_xticks(list(swings), [f"{code:03b}" for code in swings])
    axes.set_xlabel("swing code SW2..SW0")
    axes.set_ylabel("differential swing (mV)")
    axes.set_title(f"held output swing at {SWING_CORNER}")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(folder / "datasheet_swing.png")
    pyplot.close(figure)

    # plot the current of each block
    blocks, corner = currents
    names = [name for name in blocks if name not in ("sum", "supply")]
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.bar(names, [blocks[name] * corners_table[corner].vdd for name in names])
    axes.set_ylabel("power (mW)")
    axes.set_title(f"power by block at {corner}")
    axes.tick_params(axis="x", labelrotation=60)
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(folder / "datasheet_power.png")
    pyplot.close(figure)


def read_corners(config, source):
    try:
        return {entry["name"]: Corner(entry["name"], entry["process"], entry.get("res", "typ"), float(entry["vdd"]), float(entry["temp"]))
                for entry in config["corner"]}
    except (KeyError, TypeError, ValueError) as error:
        raise SourceError(source, f"a corner lacks or garbles {error}") from None


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def relative(path, sources):
    try:
        return Path(path).relative_to(sources.root)
    except ValueError:
        return Path(path)


def compose(sources, found):
    """The datasheet's text."""
    rows, label, corners_table = found["rows"], found["label"], found["corners"]
    eye_rows = {name: rows[name] for name in EYE_ROWS}
    values_path = sources.path(f"{RUN}/spec/values.csv")
    report = found["report"]
    lines = [
        f"<!-- Generated by {COMMAND} ({MODULE}). Do not edit: rerun the sources and the generator. -->",
        "# bayside-mux datasheet",
        "",
        f"This datasheet is generated by `{COMMAND}` (`{MODULE}`) at revision {found['revision']}, from the runs listed under Sources.",
        "",
        "bayside-mux is a CML 2:1 serializer hard macro on IHP SG13G2. It takes two 5 Gb/s differential streams (D0 and D1) and a "
        "10 GHz differential clock, and sends one 10 Gb/s stream, D0's bit first in each pair, through a back-terminated 50 ohm "
        "driver. A 5-bit current DAC trims the output offset, and a 3-bit code sets the output swing. Every CML load is a poly "
        "resistor in series with an off-core coil, so every stage is shunt peaked. The macro uses sg13_lv MOS only.",
        "",
        "## Pins",
        "",
        table(["Pin", "Direction", "Level", "Function"], PINS),
        "",
        "The data inputs are sampled on the fall of the latch clock, which follows DCKP - DCKN, so you must time the data source "
        "from DCKP and DCKN.",
        "",
        "## Operating conditions",
        "",
        table(["Parameter", "Range"], [
            ("Supply VDD", "1.14 to 1.26 V"), ("Temperature", "0 to 100 C"), ("Reference current into IREF", "100 uA"),
            ("Load on each output side", "50 ohm to VDD and 200 fF"), ("Load on DCKP and DCKN", "50 fF each"),
            ("Input source", "50 ohm, 20 ps edges")]),
        "",
        "The specification's rows are judged at these corners, or at the few of them that a row names. Passives are the kit's "
        "resistor and capacitor corners.",
        "",
        table(["Corner", "Process", "Passives", "VDD (V)", "Temperature (C)"],
              [(corner.name, corner.process, corner.passives, f"{corner.vdd:g}", f"{corner.temp:g}") for corner in corners_table.values()]),
        "",
        "## Specification",
        "",
        f"Each row below gives the worst value of the sign-off run ({signoff_command(CONFIG, report)}, verdict {report['verdict']}) over the "
        "row's corners, conditions and mismatch samples. A row without a limit gives the range of its values. Rows marked model "
        f"come from the real-number model, and the others from transistors, {label}."
        + (" The extracted netlists have each set of parallel fingers merged into one multi-finger device, the form that the kit's "
           "model takes for a drawn multi-finger device; simulated with one device a finger, as Magic writes it, the macro fails the "
           "eye and edge rows at ss_hot." if found["drawn_in_run"] else ""),
        "",
    ]
    body = []
    for row in rows.values():
        source = "model" if row.figure.startswith("model.") else label
        picked = worst(row.values, row.minimum, row.maximum)
        if picked is None:
            numbers = [value for value, _ in row.values]
            shown = f"{min(numbers):.5g}" if len(set(numbers)) == 1 else f"{min(numbers):.5g} to {max(numbers):.5g}"
            where = ", ".join(dict.fromkeys(where for _, where in row.values))
        else:
            shown, where = f"{picked[0]:.5g}", picked[1]
        body.append((row.name, row.about, row.limit, f"{shown} {row.unit}".strip(), where, source))
    lines += [table(["Row", "Description", "Limit", "Worst", "At", "Source"], body), ""]

    # eye, model beside transistors
    lines += ["## Eye", "",
              "The model's eye is given beside the transistors' at every corner. The transistor eye is measured over the PRBS7 "
              "record of the prbs bench, and the model's over the same PRBS7 record and over PRBS15.", ""]
    body = []
    for corner in dict.fromkeys(where for _, where in eye_rows["eye"].values):
        transistor = at_corner(eye_rows["eye"], corner, values_path)
        long = at_corner(eye_rows["eye_model_long"], corner, values_path)
        short = at_corner(eye_rows["eye_model_corners"], corner, values_path)
        body.append((corner, f"{transistor:.5g}", f"{short:.5g}", f"{short / transistor:.3f}", f"{long:.5g}", f"{long / transistor:.3f}"))
    lines += [table(["Corner", "Transistors, PRBS7 (mV)", "Model, PRBS7 (mV)", "Ratio to transistors", "Model, PRBS15 (mV)", "Ratio to transistors"], body), ""]
    fast, _, fast_label = found["fast"]
    lines += [f"At 12.5 Gb/s (a 12.5 GHz clock and 6.25 Gb/s streams) the prbs bench runs its PRBS7 record on transistors "
              f"({fast_label}) at {' and '.join(fast)}, beside the model's 12.5 Gb/s eye of the same run. The model reads 0 where "
              "div2 does not divide 12.5 GHz or the latches do not retime it in its block run. No row of the specification judges the "
              "transistor run.", ""]
    body = []
    for corner, (bench, model, _) in fast.items():
        edges = [f"{bench[key]:.4g}" if key in bench else "none" for key in ("rise_ps", "fall_ps")]
        ratio = f"{model['eye_12g5_mv'] / bench['eye_mv']:.3f}" if bench["eye_mv"] > 0 and model["eye_12g5_mv"] > 0 else "none"
        body.append((corner, f"{bench['eye_mv']:.5g}", f"{bench['bit_errors']:.0f} of {bench['bits_compared']:.0f}", *edges,
                     f"{model['eye_12g5_mv']:.5g}", ratio, rate_12g5.retimed(model)))
    lines += [table(["Corner", "Transistors (mV)", "Bit errors", "Rise (ps)", "Fall (ps)", "Model (mV)", "Ratio to transistors",
                     "Model block run retimes"], body), ""]
    lines += [f"At {corner} no edge was timed, because {note.removeprefix('no edge times: ')}." for corner, (_, _, note) in fast.items()
              if note]
    lines += [""] * any(note for _, _, note in fast.values())
    lines += [f"The pictures are drawn by `python3 -m bayside.plot_eye` from the prbs records of the sign-off run, at tt and at "
              f"{found['worst_eye']}, where the transistor eye is smallest ({label}).", ""]
    lines += [f"![Eye at {name}]({picture})" for name, picture, _ in found["eye_pictures"]]
    lines += [""]

    # offset trim
    trims, trim_label = found["trim"]
    lines += ["## Offset trim", "",
              "The trim runs at the part's own process corner, 1.2 V and 27 C. The output is read with both streams held at one and "
              "at zero, and the offset is their mean. The LSB is (offset at code 31 - offset at code 0) / 31, and its sign sets the "
              f"search direction. The transfer below was measured at all {trim.CODES} codes on transistors, {trim_label}.", ""]
    body = []
    for corner, (offsets, step, _) in trims.items():
        known = corners_table[corner]
        body.append((f"{known.process} ({known.passives} passives)", f"{step:.4g}", f"{offsets[0]:.4g}", f"{offsets[trim.MID]:.4g}",
                     f"{offsets[trim.TOP]:.4g}"))
    lines += [table(["Process", "LSB (mV)", "Offset at 00000 (mV)", "Offset at 10000 (mV)", "Offset at 11111 (mV)"], body), "",
              "![Trim transfer](datasheet_trim.png)", ""]

    # output swing
    swings, _, swing_label = found["swing"]
    lines += ["## Output swing", "",
              f"The swing code sets the output stage's tail to 9 mA x (12 + SW) / 16. The swing below is the held differential output "
              f"with the data at one less that with the data at zero, at {SWING_CORNER} with T at mid-scale, on transistors, {swing_label}.", "",
              table(["SW2..SW0", "Swing (mV)"], [(f"{code:03b}", f"{value:.4g}") for code, value in swings.items()]), "",
              "![Output swing](datasheet_swing.png)", ""]

    # power by block
    blocks, corner, _ = found["currents"]
    vdd = corners_table[corner].vdd
    lines += ["## Power by block", "",
              f"Supply current of each instance at {corner} ({vdd:g} V), averaged over the prbs stimulus on the schematic of every "
              "cell. The sum of the blocks is shown beside the current of the supply source.", "",
              table(["Instance", "mA", "mW"], [(name, f"{value:.3f}", f"{value * vdd:.2f}") for name, value in blocks.items()]), "",
              "![Power by block](datasheet_power.png)", ""]

    # output noise
    noise, _, noise_label = found["noise"]
    lines += ["## Output noise", "",
              f"The output noise is an estimate from ngspice's .noise analysis, because ngspice has no periodic noise analysis. It is "
              f"{noise['noise_uv']:.4g} uV rms differential, integrated from {hertz(noise['band_low_hz'])} to {hertz(noise['band_high_hz'])}, "
              f"with {noise['density_5g_nv']:.3g} nV/sqrt(Hz) at 5 GHz. It was computed at {NOISE_CORNER} on the output path alone "
              f"({noise_label}), "
              "with the selector's inputs held, its select static and the trim and swing codes at mid-scale, through the predriver and "
              "output stage into 50 ohm and 200 fF on each side. The line resistors are noiseless, so the figure is the macro's own. "
              "The latches and the clock path are not in the estimate. In the same run the kit's rsil and rppd resistors alone gave "
              f"{noise['rsil_noise_ratio']:.3f} and {noise['rppd_noise_ratio']:.3f} times sqrt(4kTR).", ""]

    # drawn cells
    lines += ["## Drawn cells", "",
              "Area is reported and never binding. Each drawn cell also has a sign-off configuration of its own, whose rows judge that "
              "cell alone on its extraction, and the worst of each row is given as the cell's own run reports it.", "",
              table(["Cell", "Area (um2)", "Own configuration's verdict", "Own rows, worst"],
                    [(cell, f"{drawn.area:.1f}", drawn.verdict, drawn.own_rows) for cell, drawn in found["drawn"].items()]), ""]
    lines += [f"![Layout of {cell}](layout_{cell}.png)" for cell in found["drawn"]]
    lines += [""]

    # open items
    pending = sources.path(PENDING)
    lines += ["## Open items", "",
              "What is not met or not built yet, as the project's list of open items gives it at this revision. CI prints the same "
              "list after every sign-off run.", ""]
    lines += [table(["Item", "Reason"], found["pending"]) if found["pending"] else "None.", ""]

    # sources, with what each run records of itself
    release = (signoff_command(CONFIG, report), hashed_inputs(report, sources.root), check_time(report, "spec"))
    unrecorded = ("not recorded", "not recorded")
    sources_rows = [
        ("Specification, eye", *release, relative(values_path, sources), written(values_path)),
        *[(f"Area and own rows of {cell}", signoff_command(f"signoff/{cell}.toml", drawn.report), hashed_inputs(drawn.report, sources.root),
           check_time(drawn.report, check_making(drawn.report, f"{cell}.area_um2")), relative(drawn.path, sources), written(drawn.path))
          for cell, drawn in found["drawn"].items()],
        *[(f"Trim transfer at {corner}", "`make trim-sweep`", *unrecorded, relative(path, sources), written(path))
          for corner, (_, _, path) in trims.items()],
        *[(f"Eye picture at {name}", f"{release[0]}, drawn by plot_eye", *release[1:], relative(path, sources), written(path))
          for name, _, path in found["eye_pictures"]],
        *[(f"Eye at 12.5 Gb/s at {corner}", "`make prbs-12g5`", *unrecorded,
           f"{relative(found['fast'][1], sources)}/spec/{{prbs_12g5,model}}/{corner}", written(found["fast"][1] / "spec/prbs_12g5" / corner / "post.log"))
          for corner in found["fast"][0]],
        ("Output swing", "`make swing-sweep`", *unrecorded, relative(found["swing"][1], sources), written(found["swing"][1])),
        ("Power by block", "`make currents`", *unrecorded, relative(found["currents"][2], sources), written(found["currents"][2])),
        ("Output noise", "`make noise`", *unrecorded, relative(found["noise"][1], sources), written(found["noise"][1])),
        ("Open items", "the project's list", f"read at {found['revision']}", "not a run", relative(pending, sources), written(pending)),
    ]
    lines += ["## Sources", "",
              "signoff records no revision. The report of a sign-off run holds a SHA-256 hash of each project file that the run took as input, "
              "and the Revision column compares those hashes with the files of this datasheet's revision. The report also gives the wall "
              "time of each of its checks. The runs of `signoff sim` and `make currents` record neither, and Written is the time of the "
              "file itself.", "",
              table(["Figures", "Run", "Revision", "Time recorded", "File", "Written"], sources_rows), ""]

    # planted faults
    faults = [row for config, owner in [(CONFIG, report), *[(f"signoff/{cell}.toml", drawn.report) for cell, drawn in found["drawn"].items()]]
              for row in fault_rows(config, owner)]
    lines += ["A sign-off run plants the faults that its configuration lists and reruns the check that each names. The reports read here "
              "record these:", "",
              table(["Fault", "Configuration", "Result", "Report"], faults) if faults else "No report records a planted fault.", ""]
    return "\n".join(lines)


def generate(sources):
    """Read every source, then write the datasheet and its pictures, or nothing."""
    config = read_toml(sources.config, sources.root)
    corners_table = read_corners(config, sources.config)
    print(f"reading {relative(sources.path(RUN), sources)}")
    rows = read_rows(sources, config)
    if missing := [name for name in EYE_ROWS if name not in rows]:
        raise SourceError(sources.config, f"has no row {', '.join(missing)}")
    label, drawn_in_run = netlist_label(sources.path(f"{RUN}/netlists"), config["cells"])
    report = read_json(sources.path(f"{RUN}/report.json"))
    if "verdict" not in report:
        raise SourceError(sources.path(f"{RUN}/report.json"), "lacks the verdict")
    print("reading the trim sweep, swing sweep, noise, currents, the 12.5 Gb/s run and drawn cells")
    found = {"rows": rows, "label": label, "drawn_in_run": drawn_in_run, "corners": corners_table, "report": report, "trim": read_trim(sources),
             "swing": read_swing(sources), "noise": read_noise(sources), "currents": read_currents(sources), "drawn": read_drawn(sources),
             "fast": read_fast(sources),
             "pending": read_pending(sources)}
    for corner in [*TRIM_CORNERS, found["currents"][1]]:
        if corner not in corners_table:
            raise SourceError(sources.config, f"has no corner {corner}")
    pictures_exist([sources.out / f"layout_{cell}.png" for cell in DRAWN])
    found["worst_eye"] = worst(rows["eye"].values, rows["eye"].minimum, rows["eye"].maximum)[1]
    found["revision"] = revision()

    # draw into a scratch folder beside the datasheet, then move every file at once
    sources.out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=sources.out, prefix=".datasheet.") as scratch:
        scratch = Path(scratch)
        eyes = []
        for corner in dict.fromkeys(["tt", found["worst_eye"]]):
            if corner not in corners_table:
                raise SourceError(sources.config, f"has no corner {corner}")
            print(f"drawing the eye at {corner}")
            record = sources.path(f"{RUN}/spec/prbs/{corner}/prbs.txt")
            draw_eye(record, scratch / f"eye_{corner}.png", corners_table[corner])
            eyes.append((corner, f"eye_{corner}.png", record))
        found["eye_pictures"] = eyes
        print("drawing the trim, swing and power plots")
        draw_plots(scratch, found["trim"][0], found["swing"][0], found["currents"][:2], corners_table)
        (scratch / "datasheet.md").write_text(compose(sources, found))

        # move the pictures first, so that the datasheet never points to a missing one
        for path in sorted(scratch.iterdir(), key=lambda path: path.suffix == ".md"):
            os.replace(path, sources.out / path.name)
    return sources.out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.md and its plots from the recorded runs")
    parser.add_argument("--root", type=Path, default=spice.ROOT, help="folder that holds build/ (default: the project)")
    parser.add_argument("--config", type=Path, help=f"configuration of the sign-off run (default: ROOT/{CONFIG})")
    parser.add_argument("--out", type=Path, help="folder of the datasheet and its pictures (default: ROOT/doc)")
    args = parser.parse_args(argv)
    sources = Sources(args.root, args.config or args.root / CONFIG, args.out or args.root / "doc")
    try:
        path = generate(sources)
    except SourceError as error:
        print(f"datasheet not written: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
