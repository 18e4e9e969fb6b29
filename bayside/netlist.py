"""The macro's cells and instances, read from the project's netlists."""

import re

from . import spice

CELLS = ("bias", "ckbuf", "div2", "latch", "sel2", "drv", "dac")
TOP = spice.ROOT / "cells/bayside_mux.sp"
MOS = re.compile(r"(?im)^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b")


def cell_text():
    return "\n".join((spice.ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS)


def devices(cell):
    """(name, drain, gate, source, model) of each kit MOS in a cell."""
    text = (spice.ROOT / "cells" / f"{cell}.sp").read_text()
    return [(name.lower(), drain, gate, source, model) for name, drain, gate, source, _, model in MOS.findall(text)]


def instances(cell):
    """Instance names of a cell in the top netlist."""
    found = []
    for line in TOP.read_text().split("\n"):
        words = line.split("$", 1)[0].split()
        if words and words[0].lower().startswith("x") and cell in [word for word in words if "=" not in word][1:]:
            found.append(words[0].lower())
    return found


def deck(body, corner, vdd=None, temp=None, seed=None):
    """A whole-macro deck at a named corner: models, cells, top level and the given body."""
    return (f"* bayside_mux\n{spice.header(corner, vdd, temp, seed)}{cell_text()}\n"
            f".include {TOP}\n{body}")
