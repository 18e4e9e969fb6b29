"""Where each retimed data edge lands in the selector's half period, at every corner."""

import argparse
import sys

import numpy as np

from . import eye, netlist, prbs, spice

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
STOP = 6e-9
START = 2e-9
HALF = 100
MARGIN = 20


def stimulus():
    """The prbs bench's sources and loads, without its analysis."""
    text = (spice.ROOT / "benches/prbs.sp").read_text()
    text = text[:text.index(".option method")]
    text = text.replace(".include ../cells/bayside_mux.sp\n", "")
    for name in ("prbs_sources.inc", "divider_phase.inc"):
        text = text.replace(f".include {name}", f".include {spice.ROOT / 'benches' / name}")
    return text.split("\n", 1)[1]


def run(corner):
    nodes = {"m": "xdut.mp xdut.mn", "d0": "xdut.q2p xdut.q2n", "d1": "xdut.q5p xdut.q5n",
             "ckl": "xdut.cklp xdut.ckln", "din0": "d0p d0n", "din1": "d1p d1n"}
    lines = [".option method=gear reltol=1e-4", f".tran 0.5p {STOP}", ".control", "run",
             "set wr_singlescale", "set wr_vecnames"]
    for name, pair in nodes.items():
        plus, minus = pair.split()
        lines.append(f"let {name} = v({plus})-v({minus})")
    lines.append("wrdata timing.txt " + " ".join(nodes))
    lines.append(".endc")
    folder = spice.ROOT / "build/timing" / corner
    spice.run(netlist.deck(stimulus() + "\n".join(lines) + "\n", corner), folder, "timing")
    table = eye.read_table(folder / "timing.txt", list(nodes))
    time = table["time"]
    edges = {name: eye.crossings(time, table[name]) for name in nodes}
    m_times, m_signs = edges["m"]
    found = {}
    for name, select_sign in (("d0", 1), ("d1", -1)):
        times = edges[name][0]
        times = times[times > START]
        positions = []
        for moment in times:
            before = m_times[(m_times < moment) & (m_signs == select_sign)]
            if len(before):
                positions.append(moment - before[-1])
        if not positions:
            raise eye.MeasureError(f"{name}' never changes after {START * 1e9:g} ns")
        found[f"{name}_earliest_ps"] = min(positions) * 1e12
        found[f"{name}_latest_ps"] = max(positions) * 1e12
    samples = edges["ckl"][0][(edges["ckl"][1] < 0) & (edges["ckl"][0] > START)]
    for name in ("din0", "din1"):
        data = edges[name][0]
        setup = [moment - data[data < moment][-1] for moment in samples if np.any(data < moment)]
        hold = [data[data > moment][0] - moment for moment in samples if np.any(data > moment)]
        if not setup or not hold:
            raise eye.MeasureError(f"no sampling edge of CKL with {name} edges on both sides after {START * 1e9:g} ns")
        found[f"{name}_setup_ps"] = min(setup) * 1e12
        found[f"{name}_hold_ps"] = min(hold) * 1e12
    return found


def main():
    parser = argparse.ArgumentParser(description="where the retimed data edges land in the selector's half period")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of benches/crossings.toml")
    args = parser.parse_args()
    misses = 0
    for corner in args.corners.split(","):
        try:
            found = run(corner)
        except (spice.SimulationError, eye.MeasureError) as error:
            print(f"{corner}: failed: {error}")
            misses += 1
            continue
        margin = min(min(found[f"{name}_earliest_ps"], HALF - found[f"{name}_latest_ps"]) for name in ("d0", "d1"))
        misses += margin < MARGIN
        print(f"{corner}: " + ", ".join(f"{name} {value:.0f}" for name, value in found.items())
              + f", margin {margin:.0f}" + ("" if margin >= MARGIN else f"  LESS THAN {MARGIN} ps INSIDE"))
    print(f"timing_misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
