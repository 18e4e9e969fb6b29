"""Headroom of every stacked device at the corners, clock held in each phase."""

import argparse
import sys

from . import macro, netlist, spice

# the specification's statement on the selector holds at 1.14 V and 0 C, the divider's hold binds at 100 C
CORNERS = ("ss_cold", "ss_bcs_cold", "tt_low_cold", "ff_low_cold", "ss_hot", "ss_bcs_hot", "ff_low_hot",
           "tt_hot", "ff_wcs_hot", "ff_cold", "tt")
STACKS = {"latch": ("CKP", "CKN"), "div2": ("CKP", "CKN"), "sel2": ("SP", "SN"), "ckbuf": ("INP", "INN")}
MARGIN = 0.05
TRIODE_VDS = 0.1

# share of the instance's largest current above which a device counts as on
ON_SHARE = 0.1

# switches that are meant to run in triode when on: only their VDS is held
TRIODE_SWITCHES = ("div2", "ckbuf")

RULES = {
    "tail": "tail VDS - VDS,sat",
    "top": "top Vth - VGD",
    "clock": "clock Vth - VGD",
    "switch": "clock VDS",
    "off": "off Vth - VGS",
}


def probes():
    """(instance path, cell, device, role, stack) of every MOS in a stacked cell.

    A stack is the instance and the clock pair's common source, so that div2's master and slave
    are judged apart.
    """
    found = []
    for cell, clocks in STACKS.items():
        for instance in netlist.instances(cell):
            for name, _, gate, source, _ in netlist.devices(cell):
                role = "tail" if gate.upper().startswith("VBN") else "clock" if gate.upper() in clocks else "top"
                found.append((f"xdut.{instance}.{name}", cell, name, role, (instance, source if role == "clock" else "")))
    return found


def judge(found, readings):
    """(rule, margin in V) of each device, with None where no rule applies."""
    largest = {}
    for (path, cell, name, role, stack), reading in zip(found, readings):
        largest[stack[0]] = max(largest.get(stack[0], 0.0), abs(reading["ids"]))
    clocks = {}
    for index, (path, cell, name, role, stack) in enumerate(found):
        if role == "clock":
            clocks.setdefault(stack, []).append(index)
    off = set()
    for indices in clocks.values():
        on = max(indices, key=lambda index: abs(readings[index]["ids"]))
        off.update(index for index in indices if index != on)
    verdicts = []
    for index, ((path, cell, name, role, stack), reading) in enumerate(zip(found, readings)):
        conducting = abs(reading["ids"]) >= ON_SHARE * largest[stack[0]]
        if role == "tail":
            verdicts.append(("tail", reading["sat"] - MARGIN))
        elif role == "clock" and index in off:
            verdicts.append(("off", -reading["vov"] - MARGIN))
        elif role == "clock" and cell in TRIODE_SWITCHES:
            verdicts.append(("switch", reading["vds"] - TRIODE_VDS))
        elif conducting:
            verdicts.append((role, reading["vgd"] - MARGIN))
        else:
            verdicts.append((None, None))
    return verdicts


def run(corner, clock_high):
    found = probes()
    # Read the devices at the end of a held-clock transient: .op leaves the divider metastable.
    lines = [".option method=gear reltol=1e-4", f".tran 5p {macro.HOLD:g}", ".control", "run"]
    for index, (path, *_) in enumerate(found):
        device = f"@n.{path}.nsg13_lv_nmos"
        lines += [f"let vds{index} = {device}[vds]", f"let sat{index} = {device}[vds] - {device}[vdss]",
                  f"let vgd{index} = {device}[vth] - {device}[vgs] + {device}[vds]",
                  f"let vov{index} = {device}[vgs] - {device}[vth]", f"let ids{index} = {device}[ids]",
                  f"print vds{index} sat{index} vgd{index} vov{index} ids{index}"]
    body = macro.pins(16, 1, 1, clock_high) + macro.forced(1, 1)
    body += "\n".join(lines) + "\n.endc\n"
    phase = "high" if clock_high else "low"
    values = spice.values(spice.run(netlist.deck(body, corner), spice.ROOT / "build/headroom", f"{corner}_{phase}"))
    readings = []
    for index, (path, *_) in enumerate(found):
        reading = {key: values.get(f"{key}{index}") for key in ("vds", "sat", "vgd", "vov", "ids")}
        if None in reading.values():
            raise spice.SimulationError(f"no operating point printed for {path}")
        readings.append(reading)
    verdicts = judge(found, readings)

    print(f"{corner}, clock {phase}: VDS, VDS - vdss, Vth - VGD and VGS - Vth in mV, drain current in mA")
    misses = []
    for (path, cell, name, role, stack), reading, (rule, margin) in zip(found, readings, verdicts):
        bad = rule is not None and margin < 0
        if bad:
            misses.append((path, rule))
        print(f"  {path:24s} {role:5s} vds {reading['vds'] * 1e3:6.0f}  sat {reading['sat'] * 1e3:6.0f}"
              f"  vth-vgd {reading['vgd'] * 1e3:6.0f}  vgs-vth {reading['vov'] * 1e3:6.0f}"
              f"  ids {reading['ids'] * 1e3:6.3f}" + (f"  MISS {RULES[rule]}" if bad else ""))
    worst = {}
    for (path, cell, name, role, stack), (rule, margin) in zip(found, verdicts):
        if rule is not None and (margin < worst.get((cell, rule), (1.0,))[0]):
            worst[(cell, rule)] = (margin, path)
    return len(misses), worst


def main():
    parser = argparse.ArgumentParser(description="headroom of every stacked device, clock held in each phase")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of benches/crossings.toml")
    args = parser.parse_args()
    misses = 0
    table = {}
    for corner in args.corners.split(","):
        for clock_high in (False, True):
            count, worst = run(corner, clock_high)
            misses += count
            for key, (margin, path) in worst.items():
                if margin < table.get(key, {}).get(corner, (1.0,))[0]:
                    table.setdefault(key, {})[corner] = (margin, path)

    # worst margin of each rule at each corner, over both clock phases
    corners = args.corners.split(",")
    print("\nworst margin over both clock phases, mV past the rule (negative misses)")
    print(f"  {'cell':6s} {'rule':20s} " + " ".join(f"{corner:>11s}" for corner in corners))
    for (cell, rule), found in sorted(table.items()):
        print(f"  {cell:6s} {RULES[rule]:20s} " + " ".join(
            f"{found[corner][0] * 1e3:11.0f}" if corner in found else f"{'':>11s}" for corner in corners))
    print(f"headroom_misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
