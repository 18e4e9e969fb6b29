"""Q of every coil that the macro uses, read from an AC run of the coil model alone."""

import re
import sys
from pathlib import Path

from . import spice

TOP = spice.ROOT / "cells/bayside_mux.sp"
TOLERANCE = 0.01


def inductances(path=TOP):
    """The distinct l= values of the coil instances in the top netlist, in henries."""
    found = re.findall(r"(?im)^x\S+\s+\S+\s+\S+\s+\S+\s+coil\s+l=([\d.]+)n\b", Path(path).read_text())
    if not found:
        raise spice.SimulationError(f"{path} holds no coil")
    return sorted({float(value) * 1e-9 for value in found})


def main():
    values = inductances()
    lines = [f"* coil Q at 5 GHz\n{spice.header('tt')}.param lcoil=1n", "iin 0 a ac 1", "xcoil a 0 0 coil l={lcoil}", ".control"]
    for index, value in enumerate(values):
        lines += [f"alterparam lcoil={value:.6g}", "reset", "ac lin 1 5g 5g",
                  f"let q{index} = imag(v(a))/real(v(a))", f"print q{index}"]
    log = spice.run("\n".join(lines + [".endc", ".end"]), spice.ROOT / "build/coil", "coil_q")
    found = spice.values(log)
    worst = 0.0
    for index, value in enumerate(values):
        quality = found.get(f"q{index}")
        if quality is None:
            print(f"coil {value * 1e9:.3g} nH: no Q printed")
            return 1
        worst = max(worst, abs(quality - 5))
        print(f"coil {value * 1e9:.3g} nH: Q = {quality:.2f} at 5 GHz")
    print(f"coils = {len(values)}")
    print(f"q_error = {worst:.4f}")
    return 0 if worst <= TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main())
