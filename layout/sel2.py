"""CML 2:1 selector layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path("layout").resolve()))
import draw  # noqa: E402

# devices: 2 um fingers, pairs of 40 fingers a side with a dummy at each end
FINGER = 2.0
PAIR_FINGERS = 82
TAIL_FINGERS, TAIL_ROWS = 40, 16
PAIR_LENGTH, TAIL_LENGTH = 0.13, 0.5
ORDER = "ABBA" * 10

# row widths: each finger adds its length and 0.38 um of contacted diffusion
PAIR_WIDTH = round(PAIR_FINGERS * (PAIR_LENGTH + 0.38) + 0.3, 3)
TAIL_WIDTH = round(TAIL_FINGERS * (TAIL_LENGTH + 0.38) + 0.3, 3)

# rows from the bottom: the tail rows, then the select, A and B pairs
STRIP = 0.8
TAIL_PITCH, PAIR_PITCH = 4.8, 7.0
SELECT_Y = round(TAIL_ROWS * TAIL_PITCH, 3)
A_Y, B_Y = SELECT_Y + PAIR_PITCH, SELECT_Y + 2 * PAIR_PITCH
TOP_STRIP_Y = SELECT_Y + 3 * PAIR_PITCH

# tail centred under the pair rows
TAIL_X = round((PAIR_WIDTH - TAIL_WIDTH) / 2, 2)

# pair row heights above its strip
# The drain lines run on Metal3 at the edges of the active, and the gate lines are lifted clear
# of them, to keep the output nets light.
BAR = (1.3, 2.3)
STRAP = (1.3, 1.9)
PAIR_ACTIVE = 2.6
LINES = (2.9, 4.2)
DRAIN_WIDTH = 0.5
GATE_LINES = (5.6, 6.3)

# ring, left pins and rails at the right
LEFT_EDGE = -6.0
RING_LEFT = (-4.0, -3.2)
RING_RIGHT = (round(PAIR_WIDTH + 1.28, 3), round(PAIR_WIDTH + 2.08, 3))
VBNL_X = -2.0
RAIL_WIDTH, RAIL_PITCH = 1.0, 1.6
RAIL_NETS = ("tail", "sa", "OUTN", "sb", "OUTP")
RAILS = {net: round(RING_RIGHT[1] + 1.3 + index * RAIL_PITCH, 3) for index, net in enumerate(RAIL_NETS)}
RIGHT_EDGE = round(RAILS["OUTP"] + 1.1, 3)

# loads: two rsil bars lying side by side above the pairs, coil ends at the left
LOAD_LENGTH = 38.43
LOAD_RIGHT = 40.5
LOAD_Y = {"OUTP": TOP_STRIP_Y + 1.8, "OUTN": TOP_STRIP_Y + 4.8}
LOAD_ENDS = {"OUTP": "LP", "OUTN": "LN"}
TOP_EDGE = TOP_STRIP_Y + 7.8

canvas = draw.Canvas("sel2")
taps = {name: [] for name in RAILS}


def hline(metal, x1, x2, y, width=0.3):
    return canvas.box(metal, x1, y - width / 2, x2, y + width / 2)


def vline(metal, x, y1, y2, width=0.3):
    return canvas.box(metal, x - width / 2, y1, x + width / 2, y2)


def centre(box):
    return (box[0] + box[2]) / 2


def to_rail(net, x1, y, width, metal="Metal2"):
    """A line from x1 to the net's rail on Metal4, with its via."""
    hline(metal, x1, RAILS[net] + RAIL_WIDTH / 2, y, width)
    canvas.via(RAILS[net], y, metal, "Metal4", 2, 2)
    taps[net].append(y)


def strip(y):
    canvas.ptap(RING_LEFT[0], y, RING_RIGHT[1], y + STRIP)


def tail_row(y):
    """One row of tail fingers: sources down to the strip, drains on a Metal2 line, gates out to VBNL."""
    strip(y)
    device = canvas.mos(TAIL_X, y + 1.6, FINGER, TAIL_LENGTH, TAIL_FINGERS)
    stripes = device.stripes
    for stripe in stripes[0::2]:
        canvas.box("Metal1", stripe[0], y + 0.5, stripe[2], y + 1.6)
    for stripe in stripes[1::2]:
        canvas.via(centre(stripe), y + 2.6, rows=2)
    to_rail("tail", stripes[0][0], y + 2.6, 1.4)
    pad = device.gate_strap(above=True)
    canvas.box("Metal1", VBNL_X - 0.2, pad[1], pad[0], pad[3])
    canvas.via(VBNL_X, (pad[1] + pad[3]) / 2)
    return (pad[1] + pad[3]) / 2


def gate_groups():
    """Runs of fingers that share a gate line: (letter, first, last), dummies apart."""
    groups = []
    for unit, letter in enumerate(ORDER):
        first = 2 * unit + 1
        if groups and groups[-1][0] == letter:
            groups[-1][2] = first + 1
        else:
            groups.append([letter, first, first + 1])
    return groups


def pair_row(y, source, drains, gates):
    """One interdigitated pair above the strip at y.

    drains and gates map the finger letters to nets. A's drains take the lower line and its gates
    the lower gate line.
    """
    strip(y)
    device = canvas.mos(0.0, y + PAIR_ACTIVE, FINGER, PAIR_LENGTH, PAIR_FINGERS)
    stripes = device.stripes

    # common source: outer and odd stripes down to a bar with a Metal2 strap
    sources = [stripes[0]] + stripes[1:-1:2] + [stripes[-1]]
    canvas.box("Metal1", stripes[0][0], y + BAR[0], stripes[-1][2], y + BAR[1])
    for stripe in sources:
        canvas.box("Metal1", stripe[0], y + BAR[1] - 0.1, stripe[2], y + PAIR_ACTIVE)
        canvas.via(centre(stripe), y + sum(STRAP) / 2)
    to_rail(source, stripes[0][0], y + sum(STRAP) / 2, STRAP[1] - STRAP[0])

    # drains: each even stripe belongs to the two fingers beside it
    line_y = {drains["A"]: y + LINES[0], drains["B"]: y + LINES[1]}
    for unit, letter in enumerate(ORDER):
        x, height = centre(stripes[2 * unit + 2]), line_y[drains[letter]]
        canvas.via(x, height, "Metal1", "Metal3")

        # the Metal2 landing alone is under the layer's minimum area
        canvas.box("Metal2", x - 0.15, height - 0.25, x + 0.15, height + 0.25)
    for net, height in line_y.items():
        to_rail(net, stripes[0][0], height, DRAIN_WIDTH, "Metal3")

    # gates: A on the lower gate line, B on the upper one
    gate_y = {"A": y + GATE_LINES[0], "B": y + GATE_LINES[1]}
    right = 0.0
    for letter, first, last in gate_groups():
        pad = device.gate_group(first, last, above=True)
        x = round(centre(pad), 3)
        canvas.box("Metal1", x - 0.13, pad[1], x + 0.13, gate_y[letter] + 0.15)
        canvas.via(x, gate_y[letter])
        right = max(right, x + 0.2)
    for letter, height in gate_y.items():
        hline("Metal2", LEFT_EDGE, right, height)
        canvas.label(gates[letter], "Metal2", LEFT_EDGE, height - 0.15, LEFT_EDGE + 0.5, height + 0.15)

    # dummy gates up to the next strip, on VSS
    for finger in (0, PAIR_FINGERS - 1):
        pad = device.gate_group(finger, finger, above=True)
        x = round(centre(pad), 3)
        canvas.box("Metal1", x - 0.13, pad[1], x + 0.13, y + PAIR_PITCH + 0.5)


def ring():
    """Ptap columns joining every strip at both sides, bridged on Metal1."""
    bottoms = [row * TAIL_PITCH for row in range(TAIL_ROWS)] + [SELECT_Y, A_Y, B_Y]
    tops = bottoms[1:] + [TOP_STRIP_Y]
    for x1, x2 in (RING_LEFT, RING_RIGHT):
        for bottom, top in zip(bottoms, tops):
            canvas.ptap(x1, bottom + STRIP, x2, top)
            for joint in (bottom + STRIP, top):
                canvas.box("Metal1", x1 + 0.08, joint - 0.3, x2 - 0.08, joint + 0.3)


def load(net):
    """One rsil load turned to lie along x: output end to its rail and the right edge, coil end up to the top edge."""
    y = LOAD_Y[net]
    cell, place = canvas.pcell("rsil", {"w": f"{FINGER:.2f}u", "l": f"{LOAD_LENGTH:.2f}u"}, LOAD_RIGHT, y, rotation=1)
    pads = canvas.shapes_of(cell, place, "Metal1")
    coil_pad, out_pad = pads[0], pads[-1]
    middle = y + FINGER / 2

    # output end
    canvas.via(centre(out_pad), middle, rows=3)
    hline("Metal2", out_pad[0], RIGHT_EDGE, middle, DRAIN_WIDTH)
    canvas.via(RAILS[net], middle, "Metal2", "Metal4", 2, 2)
    taps[net].append(middle)
    canvas.label(net, "Metal2", RIGHT_EDGE - 0.5, middle - DRAIN_WIDTH / 2, RIGHT_EDGE, middle + DRAIN_WIDTH / 2)

    # coil end: the lower load steps left on Metal2 to clear the upper one's via
    x = centre(coil_pad)
    if net == "OUTP":
        canvas.via(x, middle, rows=3)
        x -= 2.0
        hline("Metal2", x - 0.3, centre(coil_pad) + 0.1, middle, DRAIN_WIDTH)
        canvas.via(x, middle, "Metal2", "Metal3", 1, 2)
    else:
        canvas.via(x, middle, "Metal1", "Metal3", 1, 3)
    vline("Metal3", x, middle - 0.35, TOP_EDGE, DRAIN_WIDTH)
    canvas.label(LOAD_ENDS[net], "Metal3", x - DRAIN_WIDTH / 2, TOP_EDGE - 0.5, x + DRAIN_WIDTH / 2, TOP_EDGE)


if __name__ == "__main__":
    # tail rows and the bias line
    pads = [tail_row(row * TAIL_PITCH) for row in range(TAIL_ROWS)]
    vline("Metal2", VBNL_X, pads[0] - 0.3, pads[-1] + 0.3, 0.4)
    hline("Metal2", LEFT_EDGE, VBNL_X, pads[0])
    canvas.label("VBNL", "Metal2", LEFT_EDGE, pads[0] - 0.15, LEFT_EDGE + 0.5, pads[0] + 0.15)

    # select, A and B pairs; B's lines swap so that each output sees both heights
    pair_row(SELECT_Y, "tail", {"A": "sa", "B": "sb"}, {"A": "SN", "B": "SP"})
    pair_row(A_Y, "sa", {"A": "OUTN", "B": "OUTP"}, {"A": "AP", "B": "AN"})
    pair_row(B_Y, "sb", {"A": "OUTP", "B": "OUTN"}, {"A": "BN", "B": "BP"})
    strip(TOP_STRIP_Y)
    ring()

    # loads, then the rails at the right on Metal4
    for net in LOAD_Y:
        load(net)
    for net, x in RAILS.items():
        vline("Metal4", x, min(taps[net]) - 0.4, max(taps[net]) + 0.4, RAIL_WIDTH)

    canvas.label("VSS", "Metal1", RING_LEFT[0] + 0.2, STRIP + 0.5, RING_LEFT[1] - 0.2, STRIP + 1.5)

    # VDD reaches no device here; its pin only keeps the port list of the macro's netlist
    canvas.box("Metal3", 6.0, TOP_EDGE - 0.5, 7.0, TOP_EDGE)
    canvas.label("VDD", "Metal3", 6.0, TOP_EDGE - 0.5, 7.0, TOP_EDGE)
    canvas.write("build/gds/sel2.gds")
    print("wrote build/gds/sel2.gds")
