"""Serialization from either start-up phase of div2, with the data timed from DCK."""

import os
import sys
from pathlib import Path

import numpy as np

from . import eye, prbs

# DCK rises this long after the clock edge that it follows, as counted for its phase
DCK_LAG = (80e-12, 180e-12)
# data crosses at the pins this long after DCK rises: the source's delay and half its edge
LAUNCH = prbs.DCK_LAUNCH + prbs.EDGE / 2
LAUNCH_TOLERANCE = 20e-12
COLUMNS = ("outp", "outn", "mp", "mn", "dck", "d0", "d1", "vbn", "vbns", "ivdd")


def dck_phase(time, dck, tck0=prbs.TCK0, ui=prbs.UI, settle=eye.SETTLE):
    """Parity of the clock edges that DCK's rises follow, and those rises."""
    times, signs = eye.crossings(time, dck)
    rises = times[(signs > 0) & (times > settle)]
    if len(rises) < 4:
        raise eye.MeasureError("DCK does not toggle")
    after = (rises - tck0 - DCK_LAG[0]) / ui
    edges = np.floor(after).astype(int)
    if np.any(edges % 2 != edges[0] % 2):
        raise eye.MeasureError("DCK's rises follow clock edges of both parities")
    return int(edges[0] % 2), rises


def launches(time, data, rises, start=eye.START):
    """Delay from the last DCK rise to each data crossing at the pins after start."""
    times, _ = eye.crossings(time, data)
    times = times[times > start]
    if len(times) < 8:
        raise eye.MeasureError("the data at the pins hardly changes")
    delays = []
    for moment in times:
        before = rises[rises < moment]
        if not len(before):
            raise eye.MeasureError("a data edge comes before any DCK rise")
        delays.append(moment - before[-1])
    return np.array(delays)


def measure(table, serial, vdd):
    """Bits and eye at the latency of the phase that DCK shows, once the data is shown to follow DCK."""
    time = table["time"]
    phase, rises = dck_phase(time, table["dck"])
    for name in ("d0", "d1"):
        delays = launches(time, table[name], rises)
        if np.any(np.abs(delays - LAUNCH) > LAUNCH_TOLERANCE):
            worst = delays[np.argmax(np.abs(delays - LAUNCH))]
            raise eye.MeasureError(f"{name} is not launched from DCK's rise: an edge comes {worst * 1e12:.0f} ps after it, "
                                   f"not {LAUNCH * 1e12:.0f} ps")
    figures = eye.measure(table, serial, vdd, parity=phase, latency=prbs.LATENCY + phase)
    return {"phase": phase, **figures}


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."), "phases.txt"))
    vdd = float(os.environ["SIGNOFF_VDD"]) if len(sys.argv) < 3 else float(sys.argv[2])
    print(f"reading {path}", file=sys.stderr)
    try:
        figures = measure(eye.read_table(path, COLUMNS), prbs.prbs7(prbs.BITS), vdd)
    except eye.MeasureError as error:
        print(f"phases record failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
