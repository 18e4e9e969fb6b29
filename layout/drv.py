"""Output driver layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path("layout").resolve()))
import draw  # noqa: E402

# Current density from the SG13G2 Process Specification, section 2.15 (Maximum Current
# Densities, 11 years at 105 C): 1 mA/um on Metal1 and 2 mA/um on Metal2 to Metal5 (0.36 and
# 0.6 mA in lines up to 0.36 and 0.3 um wide), 0.3 mA a contact and 0.4 mA a via.
# The output tail carries 9 mA x (12 + SW)/16, 10.7 mA at SW = 111. With the trim DAC's 1.1 mA
# on one side (T = 00000 or 11111) a back termination carries up to 5.7 mA at 100 C. The drain
# bands, the tail bus and its straps are sized for the whole 10.7 mA, and the VSS bus for 15.7 mA
# with the predriver's.
# Section 2.7 gives rsil no density figure and refers to its contacts. Each end of a back
# termination is one bar contact over 23 contact pitches (6.9 mA). The predriver tail does not
# follow SW and reaches 5.23 mA at ff_wcs_hot (1.26 V, 100 C), all of it in one load when the
# pair is fully switched. Each predriver load is therefore two 6.4 um rsil in series, whose
# bar contacts span 18 pitches (5.4 mA). The halves stand side by side and are joined at the
# top, so the cell grows by 3 um in height, not by the 42 um of one 6.4 um rsil. The joint
# (Metal1 1.23 um, Metal2 to Metal4 1.63 um high: 11 mA) and the coil end's Metal5 line
# (6.36 um: 12.7 mA) are sized for more than the 5.23 mA that they carry.

CUT, CUT_SPACE, ARRAY_SPACE = 0.19, 0.22, 0.29
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
METALS = draw.METALS
GRID = 0.005

# output pair: 2 x 170 um in 5 um fingers, predriver pair: 2 x 48 um in 3 um fingers
OUTPUT_FINGER, PREDRIVER_FINGER = 5.0, 3.0
OUTPUT_UNITS = "ABBA" * 4 + "AB" + "ABBA" * 4
PREDRIVER_UNITS = "ABBA" * 4
PAIR_PITCH = 0.51
STRIP = 0.30

# tails: 2 um fingers at l = 0.5 um, 400 fingers in 10 rows and 180 fingers in 5 rows
TAIL_FINGER, TAIL_LENGTH, TAIL_PITCH = 2.0, 0.5, 0.88
BAR_PITCH = 4.3

# floorplan
PREDRIVER_X, OUTPUT_X = 1.5, 42.5
BUS_BOTTOM, BUS_TOP = -1.0, 3.6
OUTPUT_Y = 27.8
PREDRIVER_Y = 50.2

canvas = draw.Canvas("drv")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    return canvas.box(layer, snap(x1), snap(y1), snap(x2), snap(y2))


def centre(shape):
    return (shape[0] + shape[2]) / 2


def cuts(layer, x1, y1, x2, y2, margin=0.06):
    """Fill a box with via or contact cuts, kept margin inside it where the box allows."""
    size = 0.16 if layer == "Cont" else CUT
    space = 0.18 if layer == "Cont" else CUT_SPACE

    def count(span, pitch):
        return max(1, int((span - 2 * margin - size) // pitch + 1e-9) + 1)

    columns, rows = count(x2 - x1, size + space), count(y2 - y1, size + space)
    pitch_x = size + space
    if layer != "Cont" and columns > 3 and rows > 3:
        pitch_x = size + ARRAY_SPACE
        columns = count(x2 - x1, pitch_x)
    pitch_y = size + space
    left = snap((x1 + x2) / 2 - ((columns - 1) * pitch_x + size) / 2)
    bottom = snap((y1 + y2) / 2 - ((rows - 1) * pitch_y + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch_x, bottom + row * pitch_y
            canvas.box(layer, x, y, snap(x + size), snap(y + size))
    return columns * rows


def stack(x1, y1, x2, y2, bottom, top):
    """The same box on every metal from bottom to top, joined by via cuts."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        box(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        cuts(VIAS[metal], x1, y1, x2, y2)


def hline(layer, x1, x2, y, width):
    return box(layer, x1, y - width / 2, x2, y + width / 2)


def vline(layer, x, y1, y2, width):
    return box(layer, x - width / 2, y1, x + width / 2, y2)


def gate_bar(units, y_inner, above):
    """Poly pad joining the two fingers of each unit beyond the active; returns the Metal1 bar over the pads.
    A pad a unit, not a poly bar along the row, keeps the gate's capacitance to VSS low."""
    if above:
        extension, pad = (y_inner + 0.18, y_inner + 0.38), (y_inner + 0.38, y_inner + 0.68)
    else:
        extension, pad = (y_inner - 0.38, y_inner - 0.18), (y_inner - 0.68, y_inner - 0.38)
    middle = (pad[0] + pad[1]) / 2
    for first, second in units:
        for finger in (first, second):
            box("GatPoly", finger[0], extension[0], finger[2], extension[1])
            x = snap(centre(finger))
            box("Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        box("GatPoly", snap(centre(first)) - 0.15, pad[0], snap(centre(second)) + 0.15, pad[1])
    return (snap(centre(units[0][0])) - 0.13, middle - 0.13, snap(centre(units[-1][1])) + 0.13, middle + 0.13)


def pair(x, y, finger, units, bus_top, low_band, high_band):
    """Pair row in two-finger units, A and B in the given order, with a dummy finger at each end.
    A drains stack up into the low band (Metal4, Metal5) over the active, B drains rise to the
    high band (Metal2, Metal3), sources go down to the tail bus. Returns the gate bars and the x span."""
    fingers = 2 * len(units) + 2
    device = canvas.mos(x, y, finger, 0.13, fingers)
    stripes = [centre(stripe) for stripe in device.stripes]
    gates = device.gates
    top = y + finger

    # gate bars: A above the active, B below
    a_units = [(gates[1 + 2 * unit], gates[2 + 2 * unit]) for unit, name in enumerate(units) if name == "A"]
    b_units = [(gates[1 + 2 * unit], gates[2 + 2 * unit]) for unit, name in enumerate(units) if name == "B"]
    a_bar = gate_bar(a_units, top, above=True)
    b_bar = gate_bar(b_units, y, above=False)
    for bar in (a_bar, b_bar):
        box("Metal1", *bar)

    # Sources leave from the lower half of their stripes and drains from the upper half, so that
    # drain and source strips don't run side by side. The Metal1 beyond a via column then
    # carries at most half a stripe's current, 0.32 mA against 0.36 mA.
    for index, stripe in enumerate(stripes):
        if index % 2 or index in (0, fingers):
            vias = (y + 0.05, y + 0.5 * finger - 0.05)
            strip = (bus_top - 0.1, vias[1])
        else:
            vias = (y + 0.5 * finger + 0.05, top - 0.05)
            if units[index // 2 - 1] == "A":
                strip = vias
                cuts("Via3", stripe - STRIP / 2, vias[0], stripe + STRIP / 2, vias[1], margin=0.0)
            else:
                strip = (vias[0], high_band[0] + 0.1)
        box("Metal1", stripe - 0.13, vias[0] - 0.05, stripe + 0.13, vias[1] + 0.05)
        for layer in ("Via1", "Via2"):
            cuts(layer, stripe - STRIP / 2, vias[0], stripe + STRIP / 2, vias[1], margin=0.0)
        for metal in ("Metal2", "Metal3"):
            vline(metal, stripe, strip[0], strip[1], STRIP)

    # dummy fingers: gate, source and drain all on the tail node
    for dummy, neighbour in ((gates[0], stripes[1]), (gates[-1], stripes[-2])):
        gate_x = snap(centre(dummy))
        box("GatPoly", dummy[0], y - 1.25, dummy[2], y - 0.18)
        box("GatPoly", gate_x - 0.15, y - 1.25, gate_x + 0.15, y - 0.95)
        box("Cont", gate_x - 0.08, y - 1.18, gate_x + 0.08, y - 1.02)
        box("Metal1", min(gate_x - 0.13, neighbour - 0.145), y - 1.23, max(gate_x + 0.13, neighbour + 0.145), y - 0.97)
        cuts("Via1", neighbour - 0.145, y - 1.23, neighbour + 0.145, y - 0.97, margin=0.0)

    # drain bands, Via4 over the whole low band
    left, right = stripes[0] - 0.3, stripes[-1] + 0.3
    for metal in ("Metal4", "Metal5"):
        box(metal, left, low_band[0], right, low_band[1])
    cuts("Via4", left, low_band[0], right, low_band[1])
    for metal in ("Metal2", "Metal3"):
        box(metal, left, high_band[0], right, high_band[1])
    cuts("Via2", left, high_band[0], right, high_band[1])
    return a_bar, b_bar, (left, right)


def tail(x, y, fingers, rows, first):
    """Tail rows between bars that alternate from first between VSS (a substrate tie) and the tail node.
    Returns the bar centres by net, the gate pads and the row width."""
    width = fingers * TAIL_PITCH + 0.3
    other = "TAIL" if first == "VSS" else "VSS"
    bars = {"VSS": [], "TAIL": []}
    pads = []
    for index in range(rows + 1):
        bars[first if index % 2 == 0 else other].append(y + index * BAR_PITCH)

    for row in range(rows):
        low = y + row * BAR_PITCH
        if (first if row % 2 == 0 else other) == "VSS":
            active = low + 1.1
            bar = (active + TAIL_FINGER + 0.18, active + TAIL_FINGER + 0.48)
            source_bar, drain_bar = low, low + BAR_PITCH
        else:
            active = low + 1.2
            bar = (active - 0.48, active - 0.18)
            source_bar, drain_bar = low + BAR_PITCH, low
        device = canvas.mos(x, active, TAIL_FINGER, TAIL_LENGTH, fingers)

        # gate bar, contacted at its left end
        box("GatPoly", x - 0.8, bar[0], device.gates[-1][2], bar[1])
        middle = (bar[0] + bar[1]) / 2
        box("Cont", x - 0.63, middle - 0.08, x - 0.47, middle + 0.08)
        pads.append(box("Metal1", x - 0.75, middle - 0.13, x - 0.35, middle + 0.13))

        # sources to the VSS bar, drains to the tail bar
        for index, stripe in enumerate(device.stripes):
            target = source_bar if index % 2 == 0 else drain_bar
            if target > active:
                box("Metal1", stripe[0], stripe[3], stripe[2], target)
            else:
                box("Metal1", stripe[0], target, stripe[2], stripe[1])

    # bars: substrate ties for VSS, Metal1 for the tail node, each under Metal2
    for net, centres in bars.items():
        for middle in centres:
            if net == "VSS":
                canvas.ptap(x, middle - 0.5, x + width, middle + 0.5)
            else:
                box("Metal1", x, middle - 0.5, x + width, middle + 0.5)
            box("Metal2", x, middle - 0.45, x + width, middle + 0.45)
            cuts("Via1", x, middle - 0.45, x + width, middle + 0.45, margin=0.1)
    return bars, pads, width


def straps(bars, x1, x2, count, first, reach, buses):
    """Metal3 straps across a tail, alternating nets, each on its own bars and carried out to reach."""
    pitch = (x2 - x1) / count
    for index in range(count):
        net = first if index % 2 == 0 else ("TAIL" if first == "VSS" else "VSS")
        x = snap(x1 + (index + 0.5) * pitch)
        for middle in bars[net]:

            # bars under a bus take the bus's own vias
            if middle not in buses:
                cuts("Via2", x - 0.5, middle - 0.45, x + 0.5, middle + 0.45)
        low, high = min(bars[net]) - 0.5, max(bars[net]) + 0.5
        low, high = min(low, reach[net]), max(high, reach[net])
        vline("Metal3", x, low, high, 1.0)


def load(x, y, width, length, bottom_metal, top_edge):
    """rsil with its lower end stacked up to bottom_metal and, given a top edge, its upper end taken there."""
    canvas.pcell("rsil", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}, x, y)
    lower = (x + 0.02, y - 1.3, x + width - 0.02, y - 0.07)
    upper = (x + 0.02, y + length + 0.07, x + width - 0.02, y + length + 1.3)
    box("Metal1", *lower)
    box("Metal1", *upper)
    stack(*lower, "Metal1", bottom_metal)
    if top_edge is not None:
        stack(*upper, "Metal1", "Metal3")
        for metal in ("Metal2", "Metal3"):
            box(metal, upper[0], upper[1], upper[2], top_edge)
    return lower, upper


# floorplan: predriver column at the left, output column at the right, VSS bus along the bottom
RIGHT = 82.0
PREDRIVER_TAIL_Y, OUTPUT_TAIL_Y = 4.5, 3.0
OUTPUT_TAIL_X = OUTPUT_X + 2.0
PREDRIVER_BANDS = ((51.5, 53.9), (54.4, 56.4))
OUTPUT_BANDS = ((30.0, 33.7), (34.2, 37.2))
PREDRIVER_LOAD_Y, OUTPUT_LOAD_Y = 58.0, 38.8
PREDRIVER_LOAD, OUTPUT_LOAD = (6.4, 38.47), (8.0, 51.62)
HALF_GAP, JOINT = 1.0, 2.0
TOP = PREDRIVER_LOAD_Y + PREDRIVER_LOAD[1] + JOINT
FEED_X = {"PDP": 37.6, "PDN": 39.0}


def bottom_bus():
    """VSS bus on Metal2 and Metal3 with a substrate tie under it."""
    for metal in ("Metal2", "Metal3"):
        box(metal, 0.0, BUS_BOTTOM, RIGHT, BUS_TOP)
    cuts("Via2", 0.0, BUS_BOTTOM, RIGHT, BUS_TOP)
    tie = canvas.ptap(0.5, 0.8, RIGHT - 0.5, 1.8)
    cuts("Via1", tie[0], tie[1], tie[2], tie[3], margin=0.1)


def predriver():
    bars, pads, width = tail(PREDRIVER_X, PREDRIVER_TAIL_Y, 40, 10, "TAIL")
    tail_top = max(bars["TAIL"])
    bus = (tail_top - 0.5, tail_top + 1.5)
    for metal in ("Metal2", "Metal3"):
        box(metal, PREDRIVER_X, bus[0], PREDRIVER_X + width, bus[1])
    cuts("Via2", PREDRIVER_X, bus[0], PREDRIVER_X + width, bus[1])
    straps(bars, PREDRIVER_X, PREDRIVER_X + width, 8, "TAIL", {"TAIL": tail_top, "VSS": 0.5}, {tail_top})
    bias_line(pads, "VBN")

    pair_width = (2 * len(PREDRIVER_UNITS) + 2) * PAIR_PITCH + 0.3
    pair_x = snap(PREDRIVER_X + (width - pair_width) / 2)
    low, high = PREDRIVER_BANDS
    a_bar, b_bar, span = pair(pair_x, PREDRIVER_Y, PREDRIVER_FINGER, PREDRIVER_UNITS, bus[1], low, high)
    for bar, name in ((a_bar, "INP"), (b_bar, "INN")):
        feed(bar, pair_x - 1.1, "Metal2", 0.0, name)

    # loads side by side, PDN's through Metal4 and Metal5 across the PDP band
    folded_pair(span, 0.75, PREDRIVER_LOAD, PREDRIVER_LOAD_Y, low, high, "LPN", "LPP")

    # drain bands out to the feeds of the output pair's gates
    for metal in ("Metal4", "Metal5"):
        box(metal, span[1] - 0.5, low[0], FEED_X["PDN"] + 0.3, low[1])
    for metal in ("Metal2", "Metal3"):
        box(metal, span[1] - 0.5, high[0], FEED_X["PDP"] + 0.3, high[1])
    cuts("Via4", span[1] + 0.3, low[0], FEED_X["PDN"] + 0.3, low[1])
    cuts("Via2", span[1] + 0.3, high[0], FEED_X["PDP"] + 0.3, high[1])
    return low, high


def load_pair(span, gap, size, y, low, high, left_name, right_name):
    """Two loads side by side over a pair, the left one fed from the low band on Metal4 and 5, the right from the high band on Metal2 and 3."""
    middle = (span[0] + span[1]) / 2
    width, length = size
    left_x, right_x = snap(middle - gap - width), snap(middle + gap)
    lower, upper = load(left_x, y, width, length, "Metal5", TOP)
    for metal in ("Metal4", "Metal5"):
        box(metal, lower[0], low[0] + 0.2, lower[2], lower[3])
    canvas.label(left_name, "Metal3", upper[0], TOP - 0.6, upper[2], TOP)
    lower, upper = load(right_x, y, width, length, "Metal3", TOP)
    for metal in ("Metal2", "Metal3"):
        box(metal, lower[0], high[1] - 0.2, lower[2], lower[3])
    canvas.label(right_name, "Metal3", upper[0], TOP - 0.6, upper[2], TOP)


def folded_load(x, y, width, length, bottom_metal, drop, name):
    """Two rsil halves in series, coil half at x and drain half to its right, joined at the top.
    The drain end drops to a band on the given metals, the coil end rises on Metal5 to the top edge."""
    drain_x = snap(x + width + HALF_GAP)
    coil_lower, coil_upper = load(x, y, width, length, "Metal5", None)
    drain_lower, drain_upper = load(drain_x, y, width, length, bottom_metal, None)

    # joint between the halves' upper ends
    stack(coil_upper[0], coil_upper[1], drain_upper[2], coil_upper[3], "Metal1", "Metal2")
    stack(coil_upper[0], coil_upper[1], drain_upper[2], TOP - 0.3, "Metal2", "Metal4")

    # drain end down to its band
    for metal in drop[1]:
        box(metal, drain_lower[0], drop[0], drain_lower[2], drain_lower[3])

    # coil end over its own half to the top edge
    box("Metal5", coil_lower[0], coil_lower[1], coil_lower[2], TOP)
    canvas.label(name, "Metal5", coil_lower[0], TOP - 0.6, coil_lower[2], TOP)


def folded_pair(span, gap, size, y, low, high, left_name, right_name):
    """Two folded loads side by side over a pair in one orientation, the left one on the low band, the right on the high band."""
    middle = (span[0] + span[1]) / 2
    width, length = size
    left_x = snap(middle - gap - HALF_GAP - 2 * width)
    right_x = snap(middle + gap)
    folded_load(left_x, y, width, length, "Metal5", (low[0] + 0.2, ("Metal4", "Metal5")), left_name)
    folded_load(right_x, y, width, length, "Metal3", (high[1] - 0.2, ("Metal2", "Metal3")), right_name)


def bias_line(pads, name):
    """Metal2 line joining the tail gate pads, taken down to a Metal4 pin at the bottom edge."""
    x = snap(centre(pads[0]))
    bottom = min(pad[1] for pad in pads) - 0.8
    vline("Metal2", x, bottom, max(pad[3] for pad in pads), 0.3)
    for pad in pads:
        cuts("Via1", pad[0], pad[1], pad[2], pad[3], margin=0.0)
    stack(x - 0.3, bottom, x + 0.3, bottom + 0.6, "Metal2", "Metal4")
    box("Metal4", x - 0.3, BUS_BOTTOM, x + 0.3, bottom + 0.6)
    canvas.label(name, "Metal4", x - 0.3, BUS_BOTTOM, x + 0.3, BUS_BOTTOM + 0.6)


def feed(bar, x, metal, source_x, name=None):
    """Extend a Metal1 gate bar left to x and stack it up to a horizontal line of metal from source_x."""
    middle = (bar[1] + bar[3]) / 2
    box("Metal1", x, bar[1], bar[2], bar[3])
    stack(x, middle - 0.25, x + 0.6, middle + 0.25, "Metal1", metal)
    hline(metal, source_x, x + 0.6, middle, 0.5)
    if name:
        canvas.label(name, metal, source_x, middle - 0.25, source_x + 0.6, middle + 0.25)
    return middle


def output(predriver_bands):
    bars, pads, width = tail(OUTPUT_TAIL_X, OUTPUT_TAIL_Y, 36, 5, "VSS")
    tail_top = max(bars["TAIL"])
    bus = (tail_top - 0.5, tail_top + 2.5)
    pair_width = (2 * len(OUTPUT_UNITS) + 2) * PAIR_PITCH + 0.3
    for metal in ("Metal2", "Metal3"):
        box(metal, OUTPUT_X, bus[0], OUTPUT_X + pair_width, bus[1])
    cuts("Via2", OUTPUT_X, bus[0], OUTPUT_X + pair_width, bus[1])
    straps(bars, OUTPUT_TAIL_X, OUTPUT_TAIL_X + width, 12, "TAIL", {"TAIL": tail_top, "VSS": 0.5},
           {tail_top, min(bars["VSS"])})
    bias_line(pads, "VBNS")

    low, high = OUTPUT_BANDS
    a_bar, b_bar, span = pair(OUTPUT_X, OUTPUT_Y, OUTPUT_FINGER, OUTPUT_UNITS, bus[1], low, high)

    # gate feeds from the predriver's drain bands
    pdn_band, pdp_band = predriver_bands
    y = feed(a_bar, OUTPUT_X - 1.5, "Metal3", FEED_X["PDP"] - 0.3)
    vline("Metal3", FEED_X["PDP"], y - 0.25, pdp_band[1], 0.6)
    y = feed(b_bar, OUTPUT_X - 1.5, "Metal4", FEED_X["PDN"] - 0.3)
    vline("Metal4", FEED_X["PDN"], y - 0.25, pdn_band[1], 0.6)

    # back terminations side by side, OUTN's through Metal4 and Metal5 across the OUTP band
    load_pair(span, 1.0, OUTPUT_LOAD, OUTPUT_LOAD_Y, low, high, "LON", "LOP")

    # drain bands out to the pads at the right edge, both on Metal5 there
    for metal in ("Metal4", "Metal5"):
        box(metal, span[1] - 0.5, low[0], RIGHT, low[1])
    for metal in ("Metal2", "Metal3"):
        box(metal, span[1] - 0.5, high[0], RIGHT, high[1])
    stack(span[1] + 0.6, high[0], RIGHT, high[1], "Metal2", "Metal5")
    cuts("Via4", span[1] + 0.3, low[0], RIGHT, low[1])
    canvas.label("OUTN", "Metal5", RIGHT - 1.0, low[0], RIGHT, low[1])
    canvas.label("OUTP", "Metal5", RIGHT - 1.0, high[0], RIGHT, high[1])


if __name__ == "__main__":
    bottom_bus()
    bands = predriver()
    output(bands)

    # VDD reaches no device in this cell. Its pin keeps the schematic's port list for LVS.
    canvas.label("VSS", "Metal3", 0.5, BUS_BOTTOM + 0.5, 4.5, BUS_TOP - 0.5)
    canvas.box("Metal5", 0.0, TOP - 1.0, 1.0, TOP)
    canvas.label("VDD", "Metal5", 0.0, TOP - 1.0, 1.0, TOP)
    canvas.write("build/gds/drv.gds")
    print("wrote build/gds/drv.gds")
