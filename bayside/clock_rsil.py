"""Cost of rsil loads in the clock path."""

# The loads of ckbuf, div2 and the latches are rppd. This reads, on the schematic of every cell,
# how far rppd and rsil move from typical at the passives' corners, the clock-path edges and swings
# at tt with every clock-path load at 1.40 times its value (rsil of today's typical resistance read
# at 100 C with wcs passives), and the current and power at tt of a bias that holds each swing with
# rsil loads no slower at 100 C than today's rppd. The clock-path currents come from make currents.

import argparse
import csv
import re
import sys

import numpy as np

from . import eye, netlist, spice, timing

SCALE = 1.40
STOP = 5e-9
START = 2e-9
CLOCK_PATH = ("xckin", "xcklat", "xckdck", "xdiv", "xl1", "xl2", "xl3", "xl4", "xl5")
NODES = {"ci": "xdut.cip xdut.cin", "m": "xdut.mp xdut.mn", "s": "xdut.sp xdut.sn",
         "ckl": "xdut.cklp xdut.ckln", "dck": "dckp dckn", "q1": "xdut.q1p xdut.q1n"}
CURRENTS = spice.ROOT / "build/currents/currents.csv"
FOLDER = spice.ROOT / "build/clock_rsil"
# a 75 ohm load 12 um wide, the size of div2's master load; rsil at 7 ohm a square
WIDTH = 12e-6
LENGTHS = {"rppd": (75 - 70e-6 / WIDTH) * (WIDTH + 0.006e-6) / 260, "rsil": 75 * WIDTH / 7.0}
SPREAD_CORNERS = {"tt": "typical, 27 C", "ss_hot": "wcs passives, 100 C", "ff_cold": "bcs passives, 0 C"}


def resistances():
    """{corner: {kind: ohm}} of one rppd and one rsil, 1 mA through each."""
    found = {}
    for corner in SPREAD_CORNERS:
        lines = [spice.header(corner)]
        for kind, length in LENGTHS.items():
            lines += [f"i{kind} 0 n{kind} 1m", f"x{kind} n{kind} 0 0 {kind} w={WIDTH:g} l={length:g}"]
        lines += [".control", "op", *(f"let r_{kind} = v(n{kind})/1m" for kind in LENGTHS),
                  *(f"print r_{kind}" for kind in LENGTHS), ".endc", ".end"]
        log = spice.run("* resistor spread\n" + "\n".join(lines), FOLDER / f"r_{corner}", "resistors")
        values = spice.values(log)
        try:
            found[corner] = {kind: values[f"r_{kind}"] for kind in LENGTHS}
        except KeyError as missing:
            raise eye.MeasureError(f"resistor deck at {corner} printed no {missing}") from None
    return found


def scaled_cells(factor):
    """Cell text with each latch load scaled by factor (its length, less the end resistance)."""
    text = netlist.cell_text()

    def latch_load(match):
        width, length = float(match[2]), float(match[3])
        ohm = 260 * length / (width + 0.006) + 70 / width
        return f"{match[1]} rppd w={match[2]}u l={(factor * ohm - 70 / width) * (width + 0.006) / 260:.4f}u"

    start = text.index(".subckt latch")
    end = text.index(".ends latch")
    body, count = re.subn(r"(x\w+ \S+ \S+ VSS) rppd w=([\d.]+)u l=([\d.]+)u", latch_load, text[start:end])
    if count != 2:
        raise eye.MeasureError(f"{count} rppd loads found in the latch to scale, not 2")
    return text[:start] + body + text[end:]


def div2_loads():
    """div2's load values in ohm, from its subcircuit's defaults."""
    text = (spice.ROOT / "cells/div2.sp").read_text()
    found = dict(re.findall(r"\b(rmload|rsload)=([\d.]+)", text.split(".param", 1)[0]))
    if set(found) != {"rmload", "rsload"}:
        raise eye.MeasureError("div2's subcircuit line gives no rmload and rsload")
    return {name: float(value) for name, value in found.items()}


def scaled_top(factor):
    """Top level with each ckbuf's and div2's loads scaled by factor, at the same currents."""
    lines, scaled = [], []
    for line in netlist.TOP.read_text().split("\n"):
        words = line.split()
        if words[:1] and words[0].lower().startswith("x") and "ckbuf" in words:
            params = dict(word.split("=") for word in words if "=" in word)
            itail = float(params["itail"].rstrip("m")) * 1e-3
            rcoil = float(params["rcoil"])
            swing = (factor * (float(params["swing"]) / itail - rcoil) + rcoil) * itail
            line = re.sub(r"swing=\S+", f"swing={swing:.4f}", line)
            scaled.append("ckbuf")
        elif words[:1] and words[0].lower().startswith("x") and words[-1] == "div2":
            loads = div2_loads()
            line += f" rmload={loads['rmload'] * factor:.2f} rsload={loads['rsload'] * factor:.2f}"
            scaled.append("div2")
        lines.append(line)
    if sorted(scaled) != ["ckbuf"] * 3 + ["div2"]:
        raise eye.MeasureError(f"scaled {', '.join(scaled) or 'nothing'} in the top level, not three ckbufs and one div2")
    return "\n".join(lines)


def edges(time, value):
    """Mean 20 to 80% rise time and the peak-to-peak swing after START."""
    window = time >= START
    time, value = time[window], value[window]
    high, low = np.percentile(value, 98), np.percentile(value, 2)
    step = high - low
    t20, s20 = eye.crossings(time, value, low + 0.2 * step)
    t80, s80 = eye.crossings(time, value, low + 0.8 * step)
    t20, t80 = t20[s20 > 0], t80[s80 > 0]
    rises = []
    for moment in t80:
        before = t20[t20 < moment]
        if len(before):
            rises.append(moment - before[-1])
    if len(rises) < 2:
        raise eye.MeasureError("fewer than two rising edges to time")
    return float(np.mean(rises)), float(step)


def transient(factor):
    """{node: (rise s, swing V)} at tt with the clock-path loads scaled by factor."""
    lines = [".option method=gear reltol=1e-4", f".tran 0.5p {STOP:g}", ".control", "run",
             "set wr_singlescale", "set wr_vecnames"]
    for name, pair in NODES.items():
        plus, minus = pair.split()
        lines.append(f"let {name} = v({plus})-v({minus})")
    lines += ["wrdata clock.txt " + " ".join(NODES), ".endc"]
    deck = (f"* bayside_mux, clock-path loads x{factor:.2f}\n{spice.header('tt')}{scaled_cells(factor)}\n"
            f"{scaled_top(factor)}\n{timing.stimulus()}" + "\n".join(lines) + "\n")
    folder = FOLDER / f"x{factor:.2f}"
    spice.run(deck, folder, "clock")
    table = eye.read_table(folder / "clock.txt", list(NODES))
    return {name: edges(table["time"], table[name]) for name in NODES}


def clock_current():
    """Supply current of the clock-path instances at tt, from make currents."""
    if not CURRENTS.is_file():
        raise eye.MeasureError(f"no {CURRENTS}: run make currents first")
    with CURRENTS.open() as handle:
        rows = {row["block"]: float(row["mA"]) for row in csv.DictReader(handle) if row["corner"] == "tt"}
    missing = [name for name in CLOCK_PATH if name not in rows]
    if missing:
        raise eye.MeasureError(f"{CURRENTS} has no tt current of {', '.join(missing)}")
    return {name: rows[name] for name in CLOCK_PATH}


def main():
    argparse.ArgumentParser(description=__doc__.strip()).parse_args()
    try:
        currents = clock_current()
        spread = resistances()
        runs = {factor: transient(factor) for factor in (1.0, SCALE)}
    except (spice.SimulationError, eye.MeasureError) as error:
        print(f"clock_rsil: failed: {error}", file=sys.stderr)
        return 1
    print("Resistor of div2's master load size (ohm):")
    for corner, label in SPREAD_CORNERS.items():
        print(f"  {label:22s} rppd {spread[corner]['rppd']:7.2f}  rsil {spread[corner]['rsil']:7.2f}")
    ratios = {kind: spread["ss_hot"][kind] / spread["tt"][kind] for kind in LENGTHS}
    print(f"At 100 C with wcs passives: rppd x{ratios['rppd']:.3f}, rsil x{ratios['rsil']:.3f} of typical")
    print(f"Clock-path nodes at tt, loads x1.00 and x{SCALE:.2f} at today's currents:")
    print("  node   rise ps   tau ps   swing mV  |  rise ps   tau ps   swing mV")
    for name in NODES:
        (rise, swing), (rise2, swing2) = runs[1.0][name], runs[SCALE][name]
        print(f"  {name:5s} {rise * 1e12:8.2f} {rise / np.log(4) * 1e12:8.2f} {swing * 1e3:10.1f}  |"
              f" {rise2 * 1e12:8.2f} {rise2 / np.log(4) * 1e12:8.2f} {swing2 * 1e3:10.1f}")
    total = sum(currents.values())
    factor = ratios["rsil"] / ratios["rppd"]
    vdd = spice.corners.get("tt").vdd
    print(f"Clock-path current at tt (make currents): {total:.2f} mA over {', '.join(CLOCK_PATH)}")
    print(f"rsil sized to today's rppd at 100 C with wcs passives is x{1 / factor:.3f} of it at typical;")
    print(f"holding today's swings then takes x{factor:.3f} the current at tt: {total * factor:.2f} mA, "
          f"{total * (factor - 1):.2f} mA and {total * (factor - 1) * vdd:.2f} mW more, before the bias's own replica leg")
    print(f"clock_extra_ma = {total * (factor - 1):.3f}")
    print(f"clock_extra_mw = {total * (factor - 1) * vdd:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
