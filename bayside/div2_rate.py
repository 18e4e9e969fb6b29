"""div2 with its real loads in the whole macro: does it divide the clock at each rate and corner."""

import re
import sys

import numpy as np

from . import eye, netlist, spice, timing

CASES = (("tt", 10e9), ("ss_hot", 10e9), ("ss_cold", 10e9), ("ff_cold", 10e9), ("ss_hot", 12e9), ("tt", 12e9))
CYCLES = 40
SETTLE = 1e-9
MIN_SWING = 0.1


def run(corner, rate):
    period = 1 / rate
    stimulus = timing.stimulus()
    stimulus, count = re.subn(r"pulse\(([^ ]+) ([^ ]+) 10p 20p 20p 30p 100p\)",
                              lambda match: f"pulse({match[1]} {match[2]} 10p 20p 20p {period / 2 - 20e-12:.4g} {period:.4g})", stimulus)
    # A clock left at the prbs bench's rate would pass every case, so a missed substitution fails.
    if count != 2:
        raise spice.SimulationError(f"found {count} of the two clock sources of the prbs bench to set to {rate / 1e9:g} GHz")
    stop = SETTLE + CYCLES * period
    body = stimulus + (f".option method=gear reltol=1e-4\n.tran 0.5p {stop:.4g}\n.control\nrun\nset wr_singlescale\n"
                       "set wr_vecnames\nlet m = v(xdut.mp)-v(xdut.mn)\nlet ckl = v(xdut.cklp)-v(xdut.ckln)\nwrdata rate.txt m ckl\n.endc\n")
    folder = spice.ROOT / "build/div2_rate" / f"{corner}_{rate / 1e9:g}g"
    spice.run(netlist.deck(body, corner), folder, "rate")
    table = eye.read_table(folder / "rate.txt", ["m", "ckl"])
    late = table["time"] > SETTLE
    times, _ = eye.crossings(table["time"][late], table["m"][late])
    swing = table["m"][late].max() - table["m"][late].min()
    steps = np.diff(times)
    divides = len(times) >= CYCLES - 2 and swing > MIN_SWING and bool(np.all(np.abs(steps - period) < period / 4))
    return divides, len(times), swing, table["ckl"][late].max() - table["ckl"][late].min()


def main():
    failed = 0
    for corner, rate in CASES:
        divides, edges, swing, clock = run(corner, rate)
        failed += not divides
        print(f"{corner} at {rate / 1e9:g} GHz: {'divides' if divides else 'DOES NOT DIVIDE'}, {edges} M edges in "
              f"{CYCLES} clock periods, M {swing * 1e3:.0f} mV and CKL {clock * 1e3:.0f} mV differential peak to peak")
    print(f"div2_rate_failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
