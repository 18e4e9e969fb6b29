"""Output noise of the held output path."""

import math
import sys

import numpy as np

from . import macro, netlist, spice, trim

BOLTZMANN = 1.380649e-23
BAND = (1e6, 10e9)
SPOT = 5e9
POINTS_PER_DECADE = 20
TABLE = "noise.csv"

PATH_CELLS = ("bias", "sel2", "drv", "dac")
PATH_NETS = {"VDD", "VSS", "SOP", "SON", "LSOP", "LSON", "OUTP", "OUTN", "LPDP", "LPDN", "LOUTP", "LOUTN"}
PATH_COILS = 6

# D0' selected and at one: the output must sit well above zero
HELD_MIN = 0.1

# select held at the levels of div2's shifted M held at tt: 0.30 V below VDD and 0.38 V of swing
SELECT_SHIFT = 0.30
SELECT_SWING = 0.38


class NoiseError(RuntimeError):
    pass


def path_lines(text):
    """Instances of the top level on the output path: its cells, and the coils and wire loads among its nets."""
    inside, found, cells, coils = False, [], [], 0
    for line in text.split("\n"):
        words = line.split("$", 1)[0].split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = True
            continue
        if words[:1] and words[0].lower() == ".ends":
            break
        if not inside or not words or not words[0].lower().startswith("x"):
            continue
        *nodes, cell = [word for word in words[1:] if "=" not in word]
        if cell in PATH_CELLS:
            cells.append(cell)
        elif cell in ("coil", "cparasitic") and {node.upper() for node in nodes} <= PATH_NETS:
            coils += cell == "coil"
        else:
            continue
        found.append(line.split("$", 1)[0].rstrip())
    if sorted(cells) != sorted(PATH_CELLS) or coils != PATH_COILS:
        raise NoiseError(f"the top level's output path has cells {cells} and {coils} coils, not {list(PATH_CELLS)} and {PATH_COILS}")
    return found


def held_inputs():
    """Static codes at mid-scale, D0' at one and selected, D1' at zero."""
    high, low = "{vdd}", f"{{vdd-{macro.SWING_NOMINAL}}}"
    select_high, select_low = f"{{vdd-{SELECT_SHIFT}}}", f"{{vdd-{SELECT_SHIFT + SELECT_SWING}}}"
    lines = ["vvdd VDD 0 {vdd}", "vvss VSS 0 0", "iref VDD IREF 100u"]
    lines += macro.code_sources(trim.MID)
    # The noise source must carry an AC value, though only the output noise is read.
    lines += [f"vq2p Q2P 0 {high} ac 1", f"vq2n Q2N 0 {low}", f"vq5p Q5P 0 {low}", f"vq5n Q5N 0 {high}"]
    lines += [f"vmp MP 0 {select_low}", f"vmn MN 0 {select_high}"]
    return lines


def deck(setting):
    load = ["rlinep OUTP VDD 50 noisy=0", "rlinen OUTN VDD 50 noisy=0", "cloadp OUTP 0 200f", "cloadn OUTN 0 200f"]
    control = [".control", "op", "let out_dc = v(OUTP)-v(OUTN)", "print out_dc",
               f"noise v(OUTP,OUTN) vq2p dec {POINTS_PER_DECADE} {BAND[0]:g} {BAND[1]:g}",
               "setplot noise1", "set wr_singlescale", "wrdata spectrum.txt onoise_spectrum",
               "setplot noise2", "print onoise_total", ".endc"]
    return "\n".join(["* output path noise", setting.header.rstrip(), f".include {setting.netlist}", *held_inputs(),
                      *path_lines(netlist.TOP.read_text()), *load, *control]) + "\n"


def spectrum(path):
    """Frequency and density columns of the written spectrum."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"can't read the noise spectrum {path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path} is no spectrum of rising frequency")
    return data[:, 0], data[:, 1]


def spot(frequency, density, at=SPOT):
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{at:g} Hz lies outside the spectrum")
    return math.exp(np.interp(math.log(at), np.log(frequency), np.log(density)))


def resistor_ratio(setting, model, size):
    """Thermal noise density of a kit resistor alone over sqrt(4kTR), R from its own operating point."""
    lines = [f"* {model} noise", setting.header.rstrip(), "ibias 0 a 1u", "vin in 0 0 ac 1", "rfeed in a 1g noisy=0",
             f"xr a 0 0 {model} {size}", ".control", "op", "let resistance = v(a)/1u", "print resistance",
             "noise v(a) vin lin 1 1g 1g", "setplot noise1", "let density = onoise_spectrum", "print density", ".endc"]
    found = spice.values(spice.run("\n".join(lines) + "\n", setting.folder, f"resistor_{model}"))
    if "resistance" not in found or "density" not in found:
        raise NoiseError(f"the {model} noise deck printed no resistance or density")
    kelvin = setting.temp + 273.15
    return found["density"] / math.sqrt(4 * BOLTZMANN * kelvin * found["resistance"])


def main():
    try:
        setting = macro.Setting()

        # check that the kit's poly resistors make noise
        ratios = {model: resistor_ratio(setting, model, size) for model, size in (("rsil", "w=1u l=10u"), ("rppd", "w=1u l=1u"))}
        print(f"resistor noise over sqrt(4kTR): {ratios}", file=sys.stderr)
        if not all(0.95 < ratio < 1.05 for ratio in ratios.values()):
            raise NoiseError(f"a kit resistor's thermal noise is off by more than 5%: {ratios}")

        print(f"output noise from {BAND[0]:g} to {BAND[1]:g} Hz, selector inputs held", file=sys.stderr)
        found = spice.values(spice.run(deck(setting), setting.folder, "noise"))
        if "onoise_total" not in found or "out_dc" not in found:
            raise NoiseError("the noise run printed no total or no held output")
        if found["out_dc"] < HELD_MIN:
            raise NoiseError(f"the held output is {found['out_dc']} V, not the selected stream's one")
        frequency, density = spectrum(setting.folder / "spectrum.txt")
        figures = {
            "rsil_noise_ratio": ratios["rsil"],
            "rppd_noise_ratio": ratios["rppd"],
            "out_dc_mv": found["out_dc"] * 1e3,
            "noise_uv": found["onoise_total"] * 1e6,
            "density_5g_nv": spot(frequency, density) * 1e9,
            "band_low_hz": BAND[0],
            "band_high_hz": BAND[1],
        }
    except (spice.SimulationError, NoiseError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        return 1

    # write the figures beside the run
    spice.write_table(setting.folder / TABLE, ["figure", "value"], ([name, f"{value:.6g}"] for name, value in figures.items()))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
