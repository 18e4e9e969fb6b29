"""Supply current of each block at tt, read from every device that returns current to VSS."""

import argparse
import sys

import numpy as np

from . import eye, netlist, spice, timing

STOP = 4e-9
START = 2e-9
TABLE = spice.ROOT / "build/currents/currents.csv"


def sinks():
    """(instance, device path) of every MOS whose source is VSS, for each instance of the top level."""
    found = []
    for cell in netlist.CELLS:
        devices = [name for name, _, _, source, model in netlist.devices(cell) if source.upper() == "VSS" and "nmos" in model]
        for instance in netlist.instances(cell):
            found += [(instance, f"xdut.{instance}.{name}") for name in devices]
    return found


def run(corner):
    found = sinks()
    saves = " ".join(f"@n.{path}.nsg13_lv_nmos[ids]" for _, path in found)
    lines = [".option method=gear reltol=1e-4", f".tran 0.5p {STOP:g}", f".save i(vvdd) v(xdut.mp) v(xdut.mn) {saves}",
             ".control", "run", "set wr_singlescale", "set wr_vecnames", "let m = v(xdut.mp)-v(xdut.mn)",
             "let ivdd = i(vvdd)"]
    names = ["m", "ivdd"]
    for index, (_, path) in enumerate(found):
        lines.append(f"let i{index} = @n.{path}.nsg13_lv_nmos[ids]")
        names.append(f"i{index}")
    lines += ["wrdata currents.txt " + " ".join(names), ".endc"]
    folder = spice.ROOT / "build/currents" / corner
    spice.run(netlist.deck(timing.stimulus() + "\n".join(lines) + "\n", corner), folder, "currents")
    table = eye.read_table(folder / "currents.txt", names)
    time = table["time"]
    rises, signs = eye.crossings(time, table["m"])
    rises = rises[(signs > 0) & (rises >= START)]
    if len(rises) < 2:
        raise eye.MeasureError("fewer than two rises of M to average over")
    window = (time >= rises[0]) & (time <= rises[-1])
    span = time[window][-1] - time[window][0]

    def mean(values):
        return np.trapezoid(values[window], time[window]) / span

    blocks = {}
    for index, (instance, _) in enumerate(found):
        blocks[instance] = blocks.get(instance, 0.0) + mean(table[f"i{index}"])
    return blocks, -mean(table["ivdd"])


def main():
    parser = argparse.ArgumentParser(description="supply current of each block at a corner")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    print(f"running the prbs stimulus at {args.corner} for {STOP * 1e9:g} ns")
    blocks, total = run(args.corner)
    vdd = spice.corners.get(args.corner).vdd
    print(f"{'instance':10s} {'mA':>7s} {'mW':>7s}")
    for instance, current in blocks.items():
        print(f"{instance:10s} {current * 1e3:7.3f} {current * vdd * 1e3:7.2f}")
    added = sum(blocks.values())
    print(f"{'sum':10s} {added * 1e3:7.3f} {added * vdd * 1e3:7.2f}")
    print(f"{'supply':10s} {total * 1e3:7.3f} {total * vdd * 1e3:7.2f}")
    print(f"unaccounted_ua = {(total - added) * 1e6:.1f}")

    # write the table for the datasheet
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    spice.write_table(TABLE, ["block", "mA", "corner"],
                      ([name, f"{current * 1e3:.4f}", args.corner] for name, current in [*blocks.items(), ("sum", added), ("supply", total)]))
    print(f"wrote {TABLE.relative_to(spice.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
