"""Supply ramp of the whole macro: when the bias lines settle, and whether div2 then toggles."""

import sys

import numpy as np

from . import eye, netlist, spice, timing

RAMP = 1e-9
STOP = 120e-9
WINDOW = 0.005


SMOOTH = 1e-9
GRID = 10e-12


def settled(time, line):
    """First time after which the line's 1 ns mean stays within 0.5% of its final value.

    The mean takes out the ripple that the switching tails couple onto the bias lines."""
    grid = np.arange(time[0], time[-1], GRID)
    count = int(SMOOTH / GRID)
    mean = np.convolve(np.interp(grid, time, line), np.ones(count) / count, mode="valid")
    grid = grid[count - 1:]
    final = mean[-1]
    outside = np.nonzero(np.abs(mean - final) > WINDOW * abs(final))[0]
    if len(outside) and outside[-1] + 1 >= len(grid):
        return grid[-1]
    return grid[outside[-1] + 1] if len(outside) else grid[0]


def run(corner):
    stimulus = timing.stimulus()
    for source in ("vvdd vdd 0 {vdd}", "vdata vdata 0 {vdd}"):
        if stimulus.count(source) != 1:
            raise spice.SimulationError(f"the prbs bench holds no single source '{source}' to ramp")
        stimulus = stimulus.replace(source, source.replace("{vdd}", f"pwl(0 0 {RAMP:g} {{vdd}})"))
    stimulus = "\n".join(line for line in stimulus.split("\n") if "divider_phase" not in line)
    body = stimulus + (f".option method=gear reltol=1e-4\n.tran 2p {STOP:g} uic\n.control\nrun\nset wr_singlescale\nset wr_vecnames\n"
                       "let vbn = v(xdut.vbn)\nlet vbns = v(xdut.vbns)\nlet m = v(xdut.mp)-v(xdut.mn)\nwrdata powerup.txt vbn vbns m\n.endc\n")
    folder = spice.ROOT / "build/powerup" / corner
    spice.run(netlist.deck(body, corner), folder, "powerup")
    table = eye.read_table(folder / "powerup.txt", ["vbn", "vbns", "m"])
    time = table["time"]
    tail = time > STOP - 5e-9
    edges, _ = eye.crossings(time[tail], table["m"][tail])
    return settled(time, table["vbn"]), settled(time, table["vbns"]), len(edges)


def main():
    failed = 0
    for corner in ("tt", "ss_cold", "ff_cold"):
        vbn, vbns, edges = run(corner)
        toggles = edges >= 45
        failed += not toggles or max(vbn, vbns) > STOP - 10e-9
        print(f"{corner}: VBN settles at {vbn * 1e9:.1f} ns, VBNS at {vbns * 1e9:.1f} ns, "
              f"M crosses zero {edges} times in the last 5 ns, 50 at 5 GHz ({'toggling' if toggles else 'NOT TOGGLING'})")
    print(f"powerup_failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
