"""Eye, bit errors, edges and power of the prbs bench's record."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import prbs

# The record opens 6 ns in. With 2.4 pF on VBNS, the line settles from its operating point to its
# mean under data in a few nanoseconds (about 5 mV at ff with wcs passives, 1.26 V and 100 C),
# and the drift check below reads it; 3 ns left 0.55% there.
START = 6e-9
SETTLE = 1e-9
MIN_BITS = 127
PHASE_STEP = 1e-12
BIAS_DRIFT = 0.005


class MeasureError(ValueError):
    """The record can't give a figure: the run fails."""


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no header line that starts with time")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise MeasureError(f"{path} has no table of {len(header)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} holds a non-finite value or time that runs backwards")
    wanted = {"time": 0} | {name: header.index(name) for name in names if name in header}
    if missing := [name for name in names if name not in wanted]:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    return {name: data[:, index] for name, index in wanted.items()}


def crossings(time, value, level=0.0):
    """Times where value crosses level, by linear interpolation, and +1 for upward or -1 for downward."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def select_edges(time, select, tck0, ui, settle=SETTLE, parity=0):
    """M's edges after its start-up and the clock edge that each follows. M must rise only after clock edges of the given parity."""
    times, signs = crossings(time, select)
    times, signs = times[times > settle], signs[times > settle]
    if len(times) < 4:
        raise MeasureError("the divider's output does not toggle")
    if np.any(np.abs(np.diff(times) - ui) > ui / 2):
        raise MeasureError("the divider's output does not toggle once per clock period")
    triggers = np.floor((times - tck0) / ui).astype(int)
    if np.any(triggers[signs > 0] % 2 != parity):
        raise MeasureError(f"the divider took the other phase: M rose after an {('even', 'odd')[1 - parity]} clock edge")
    return times, triggers


def eye(time, differential, edges, triggers, serial, start=START, ui=prbs.UI, latency=prbs.LATENCY):
    """Widest opening over the sampling phase, with each UI compared to the bit that its select edge fixes."""
    end = time[-1]
    chosen = (edges >= start) & (edges + 3 * ui <= end) & (triggers >= latency)
    if chosen.sum() < MIN_BITS:
        raise MeasureError(f"only {int(chosen.sum())} bits in the record, fewer than {MIN_BITS}")
    if triggers[chosen].max() - latency >= len(serial):
        raise MeasureError("the record is longer than the bit pattern")
    starts = edges[chosen]
    expected = np.array(serial)[triggers[chosen] - latency].astype(bool)
    if expected.all() or not expected.any():
        raise MeasureError("the compared bits are all equal")
    best = None
    for phase in np.arange(0.0, 3 * ui, PHASE_STEP):
        sample = np.interp(starts + phase, time, differential)
        opening = sample[expected].min() - sample[~expected].max()
        if best is None or opening > best[0]:
            best = (opening, phase, sample)
    opening, phase, sample = best
    errors = int(np.sum((sample > 0) != expected))
    return {"eye": opening, "phase": phase, "errors": errors, "bits": int(chosen.sum()),
            "starts": starts, "expected": expected, "samples": sample}


def levels(found):
    """Settled high and low: means at the middle bit of runs of three equal bits."""
    bits, samples = found["expected"], found["samples"]
    middle = np.zeros(len(bits), bool)
    middle[1:-1] = (bits[:-2] == bits[1:-1]) & (bits[1:-1] == bits[2:])
    high, low = samples[middle & bits], samples[middle & ~bits]
    if not len(high) or not len(low):
        raise MeasureError("no run of three equal bits to settle the levels")
    return float(high.mean()), float(low.mean())


def edge_times(time, differential, found, high, low):
    """Largest 20-80% rise and fall over edges that follow two equal bits."""
    bits, starts, phase = found["expected"], found["starts"], found["phase"]
    step = high - low
    if step <= 0:
        raise MeasureError("the settled high level is not above the low level")
    rises, falls = [], []
    for index in range(2, len(bits)):
        if not (bits[index - 2] == bits[index - 1] != bits[index]):
            continue
        window = (time >= starts[index - 1] + phase) & (time <= starts[index] + phase)
        times, values = time[window], differential[window]
        rising = bool(bits[index])
        shape = values if rising else -values
        first, last = (low + 0.2 * step, low + 0.8 * step) if rising else (-(high - 0.2 * step), -(high - 0.8 * step))
        beyond = np.nonzero(shape >= last)[0]
        if not len(beyond) or beyond[0] == 0:
            raise MeasureError(f"the edge before the bit at {starts[index] * 1e9:.3f} ns does not cross 20 and 80%")
        reach = beyond[0]
        before = np.nonzero(shape[:reach] <= first)[0]
        if not len(before):
            raise MeasureError(f"the edge before the bit at {starts[index] * 1e9:.3f} ns does not start below 20%")
        low_index = before[-1]
        t_first = np.interp(first, shape[low_index:low_index + 2], times[low_index:low_index + 2])
        t_last = np.interp(last, shape[reach - 1:reach + 1], times[reach - 1:reach + 1])
        (rises if rising else falls).append(t_last - t_first)
    if not rises or not falls:
        raise MeasureError("no rising or no falling edge follows two equal bits")
    return max(rises), max(falls)


def power(time, supply_current, edges, triggers, vdd, start=START):
    """VDD times the mean of -i(VDD) over whole periods of M, from its first rise after start to its last."""
    rises = edges[(triggers % 2 == 0) & (edges >= start)]
    if len(rises) < 2:
        raise MeasureError("fewer than two rises of M after the start")
    window = (time >= rises[0]) & (time <= rises[-1])
    drawn = -np.trapezoid(supply_current[window], time[window]) / (time[window][-1] - time[window][0])
    if not drawn > 0:
        raise MeasureError("the supply delivers no current: i(VDD) has the wrong sign or is missing")
    return vdd * drawn


def drift(time, line, start=START, span=1e-9):
    """Relative move of a bias line from the first to the last span of the record."""
    first = line[(time >= start) & (time <= start + span)]
    last = line[time >= time[-1] - span]
    if not len(first) or not len(last) or first.mean() <= 0:
        raise MeasureError("the bias line is missing or not positive")
    return abs(last.mean() - first.mean()) / first.mean()


COLUMNS = ("outp", "outn", "mp", "mn", "vbn", "vbns", "ivdd")


def measure(table, serial, vdd, tck0=prbs.TCK0, ui=prbs.UI, start=START, parity=0, latency=prbs.LATENCY):
    time = table["time"]
    for name in ("vbn", "vbns"):
        if (moved := drift(time, table[name], start)) > BIAS_DRIFT:
            raise MeasureError(f"{name} moved by {moved * 100:.2f}% over the record, more than {BIAS_DRIFT * 100:g}%")
    differential = table["outp"] - table["outn"]
    edges, triggers = select_edges(time, table["mp"] - table["mn"], tck0, ui, parity=parity)
    found = eye(time, differential, edges, triggers, serial, start, ui, latency)
    figures = {
        "eye_mv": found["eye"] * 1e3,
        "bit_errors": found["errors"],
        "bits_compared": found["bits"],
        "sample_phase_ps": found["phase"] * 1e12,
        "power_mw": power(time, table["ivdd"], edges, triggers, vdd, start) * 1e3,
        "vbn_drift_pct": drift(time, table["vbn"], start) * 100,
        "vbns_drift_pct": drift(time, table["vbns"], start) * 100,
    }
    # Leave the edges out, not the eye, where the levels can't be settled: a closed eye is a miss, not a crash.
    try:
        high, low = levels(found)
        rise, fall = edge_times(time, differential, found, high, low)
    except MeasureError as error:
        print(f"no edge times: {error}", file=sys.stderr)
        return figures
    return figures | {"rise_ps": rise * 1e12, "fall_ps": fall * 1e12, "swing_mv": (high - low) * 1e3}


def main():
    parser = argparse.ArgumentParser(description="measure the prbs bench's record")
    parser.add_argument("table", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/prbs.txt)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--rate", type=float, default=1 / prbs.UI, help="serial rate in b/s (default 10 Gb/s)")
    parser.add_argument("--bits", type=int, default=prbs.BITS, help="serial bits of the bench's sources")
    args = parser.parse_args()
    path = args.table or Path(os.environ.get("SIGNOFF_DIR", "."), "prbs.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    ui = 1 / args.rate
    print(f"reading {path} at {args.rate / 1e9:g} Gb/s", file=sys.stderr)
    try:
        figures = measure(read_table(path, COLUMNS), prbs.prbs7(args.bits), vdd, tck0=prbs.FIRST_EDGE + ui, ui=ui)
    except MeasureError as error:
        print(f"prbs record failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
