"""Headroom of every stacked device at the slow and fast corners, clock held in each phase."""

import argparse
import sys

from . import macro, netlist, spice

CORNERS = ("ss_cold", "ss_hot", "ss_bcs_cold", "ff_cold")
STACKS = {"latch": ("CKP", "CKN"), "div2": ("CKP", "CKN"), "sel2": ("SP", "SN")}
MARGIN = 0.05
TRIODE_VDS = 0.1


def probes():
    """(instance path, cell, device, role) of every MOS in a stacked cell."""
    found = []
    for cell, clocks in STACKS.items():
        for instance in netlist.instances(cell):
            for name, _, gate, _, _ in netlist.devices(cell):
                role = "tail" if gate.upper() in ("VBN", "VBNS") else "clock" if gate.upper() in clocks else "top"
                found.append((f"xdut.{instance}.{name}", cell, name, role))
    return found


def run(corner, clock_high):
    found = probes()
    # Read the devices at the end of a held-clock transient: .op leaves the divider metastable.
    lines = [".option method=gear reltol=1e-4", f".tran 5p {macro.HOLD:g}", ".control", "run"]
    for index, (path, *_) in enumerate(found):
        device = f"@n.{path}.nsg13_lv_nmos"
        lines += [f"let vds{index} = {device}[vds]", f"let sat{index} = {device}[vds] - {device}[vdss]",
                  f"let vgd{index} = {device}[vth] - {device}[vgs] + {device}[vds]",
                  f"print vds{index} sat{index} vgd{index}"]
    body = macro.pins(16, 1, 1, clock_high) + macro.forced(1, 1)
    body += "\n".join(lines) + "\n.endc\n"
    phase = "high" if clock_high else "low"
    values = spice.values(spice.run(netlist.deck(body, corner), spice.ROOT / "build/headroom", f"{corner}_{phase}"))
    misses = 0
    print(f"{corner}, clock {phase}: VDS - vdss and Vth - VGD in mV")
    for index, (path, cell, name, role) in enumerate(found):
        vds, sat, vgd = (values.get(f"{key}{index}") for key in ("vds", "sat", "vgd"))
        if None in (vds, sat, vgd):
            raise spice.SimulationError(f"no operating point printed for {path}")
        if role == "tail":
            bad = sat < MARGIN
        elif role == "clock" and cell == "div2":
            bad = vds < TRIODE_VDS
        elif role == "clock":
            bad = vgd < MARGIN
        else:
            bad = False
        misses += bad
        print(f"  {path:24s} {role:5s} vds {vds * 1e3:6.0f}  sat {sat * 1e3:6.0f}  vth-vgd {vgd * 1e3:6.0f}" + "  MISS" * bad)
    return misses


def main():
    parser = argparse.ArgumentParser(description="headroom of every stacked device, clock held in each phase")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of benches/crossings.toml")
    args = parser.parse_args()
    misses = 0
    for corner in args.corners.split(","):
        for clock_high in (False, True):
            misses += run(corner, clock_high)
    print(f"headroom_misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
