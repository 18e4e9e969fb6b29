"""Decks of the whole macro for the command benches, run through signoff's header and netlist."""

import os
import re
from pathlib import Path

from . import spice

TRIM_VDD = 1.2
TRIM_TEMP = 27
RAIL_FRACTION = 0.5
SWING_NOMINAL = 0.3
DATA_SWING = 0.25

LATCHES = ("q1", "q2", "q3", "q4", "q5")

# SW2..SW0 = 100
SWING_MID = 4


class Setting:
    """Where a command bench runs, from signoff's environment."""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise spice.SimulationError(f"signoff's environment lacks {error}") from None
        self.seed = environ.get("SIGNOFF_SEED", "")

    def header_at(self, vdd, temp):
        """The corner's models and mismatch draw at another supply and temperature."""
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", self.header)
        text, more = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if count != 1 or more != 1:
            raise spice.SimulationError("the header holds no single .temp and .param vdd line to set")
        return text

    def run(self, body, vdd, temp, name):
        deck = f"* {name}\n{self.header_at(vdd, temp)}.include {self.netlist}\n.include {spice.ROOT}/cells/bayside_mux.sp\n{body}"
        return spice.run(deck, self.folder, name)


def code_sources(code, swing=SWING_MID):
    """The static swing and trim codes as sources, each bit at VDD or 0."""
    if not 0 <= swing < 8 or int(swing) != swing:
        raise spice.SimulationError(f"swing code {swing} is outside 0 to 7")
    return [*(f"vsw{index} sw{index} 0 {'{vdd}' if (swing >> index) & 1 else 0}" for index in range(3)),
            *(f"vt{index} t{index} 0 {'{vdd}' if (code >> index) & 1 else 0}" for index in range(5))]


def pins(code, data0, data1, clock_high=False, swing=SWING_MID):
    """Supplies, reference current, static codes and held inputs, as SPICE lines."""
    lines = [
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "iref vdd iref 100u",
        # Under mismatch, Newton's first steps can run the bias lines off: at tt, make mc's
        # samples 47 and 89 reached an operating point with VBN at 1e14 V and then stopped with
        # a timestep too small. The lines' tt levels as a starting guess (a nodeset does not
        # hold them) bring both to the bias tree's own point, and leave a converging sample
        # where it was (sample 46 alike to 1e-10 V).
        ".nodeset v(iref)=0.8 v(xdut.vbn)=0.42 v(xdut.vbns)=0.57",
        *code_sources(code, swing),
        f"vckp ckp 0 {{vdd-{0 if clock_high else DATA_SWING}}}",
        f"vckn ckn 0 {{vdd-{DATA_SWING if clock_high else 0}}}",
    ]
    for name, bit in (("d0", data0), ("d1", data1)):
        lines += [f"v{name}p {name}p 0 {{vdd-{0 if bit else DATA_SWING}}}", f"v{name}n {name}n 0 {{vdd-{DATA_SWING if bit else 0}}}"]
    lines += [
        "xdut vdd vss ckp ckn d0p d0n d1p d1n outp outn iref sw0 sw1 sw2 t0 t1 t2 t3 t4 dckp dckn bayside_mux",
        "rlinep outp vdd 50",
        "rlinen outn vdd 50",
        "cloadp outp 0 200f",
        "cloadn outn 0 200f",
        "cdckp dckp 0 50f",
        "cdckn dckn 0 50f",
    ]
    return "\n".join(lines) + "\n"


STREAM = {"q1": 0, "q2": 0, "q3": 1, "q4": 1, "q5": 1}
HOLD = 1.2e-9
SETTLED = 100e-6

# The divider's state with the clock held low, shared with the prbs bench
DIVIDER_PHASE = spice.ROOT / "benches/divider_phase.inc"


def forced(data0, data1):
    """Latch outputs at the held data, and the divider's state, as initial conditions."""
    high, low = "{vdd}", f"{{vdd-{SWING_NOMINAL}}}"
    lines = []
    for latch in LATCHES:
        value = (data0, data1)[STREAM[latch]]
        plus, minus = (high, low) if value else (low, high)
        lines.append(f".ic v(xdut.{latch}p)={plus} v(xdut.{latch}n)={minus}")
    return "\n".join(lines) + "\n" + DIVIDER_PHASE.read_text()


def held_levels(setting, code, vdd, temp, name, swing=SWING_MID):
    """Differential output with both streams held at one, then at zero.

    ngspice's .op returns the divider's metastable point whatever .nodeset asks for, and with M at
    zero the latch clocks sit between their levels. So each operating point is the end of a short
    transient with every input held, started from the forced latch and divider states. It must have
    moved by less than 0.1 mV (about 0.06 LSB) over its last 200 ps. The clock is held high, where
    div2's slave holds and its master follows.
    """
    levels = []
    probes = {"out": "outp,outn", **{latch: f"xdut.{latch}p,xdut.{latch}n" for latch in LATCHES}}
    for value in (1, 0):
        lines = [f".tran 5p {HOLD:g}", ".control", "run"]
        for label, nodes in probes.items():
            plus, minus = nodes.split(",")
            lines += [f"let {label}_wave = v({plus})-v({minus})", f"meas tran {label} find {label}_wave at={HOLD:g}",
                      f"meas tran {label}_early find {label}_wave at={HOLD - 0.2e-9:g}"]
        body = pins(code, value, value, clock_high=True, swing=swing) + forced(value, value) + ".option method=gear reltol=1e-4\n" + "\n".join(lines) + "\n.endc\n"
        label = f"{name}_code{code}_data{value}" if swing == SWING_MID else f"{name}_code{code}_sw{swing}_data{value}"
        found = spice.values(setting.run(body, vdd, temp, label))
        for latch in LATCHES:
            state = found.get(latch)
            if state is None or (state > 0) != bool(value) or abs(state) < RAIL_FRACTION * SWING_NOMINAL * 0.79:
                raise spice.SimulationError(f"latch {latch} is not at its rail with data {value} at code {code}: {state}")
        if "out" not in found or "out_early" not in found:
            raise spice.SimulationError(f"no output printed at code {code}")
        if abs(found["out"] - found["out_early"]) > SETTLED:
            raise spice.SimulationError(f"the held output still moves at code {code}: {found['out_early']} then {found['out']}")
        levels.append(found["out"])
    if not (levels[0] > 0 > levels[1]):
        raise spice.SimulationError(f"the held output does not follow the data at code {code}: {levels}")
    return levels[0], levels[1]


def held_offset(setting, code, vdd, temp, name):
    """Mean of the differential output with both streams held at one and at zero."""
    high, low = held_levels(setting, code, vdd, temp, name)
    return (high + low) / 2
