"""Offset trim DAC layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path("layout").resolve()))
import draw  # noqa: E402

# unit array: bit of each core position, X the spare unit
CORE = ["34244243",
        "43410434",
        "434X1434",
        "34244243"]
ROWS, COLUMNS = len(CORE) + 2, len(CORE[0]) + 2

# unit geometry: two ng=4 devices of 2.8 um fingers, l = 0.5 um, stacked
FINGER, LENGTH, FINGERS = 2.8, 0.5, 4
PITCH_X, PITCH_Y = 4.4, 12.4
LOWER_Y, UPPER_Y = 0.9, 6.4
VSS_Y = 2.3
M_TRACKS = [4.1, 4.6, 5.1, 5.6]
M_BAR = (5.9, 6.1)
S_STRAP_Y = 7.8
S_TRACKS = [10.0, 10.45, 10.9, 11.35]
TIE = (11.65, 12.15)
WIRE = 0.2

canvas = draw.Canvas("dac")


def hline(metal, x1, x2, y, width=WIRE):
    return canvas.box(metal, x1, y - width / 2, x2, y + width / 2)


def vline(metal, x, y1, y2, width=WIRE):
    return canvas.box(metal, x - width / 2, y1, x + width / 2, y2)


def centre(box):
    return (box[0] + box[2]) / 2


def row_bits(row):
    return sorted({int(bit) for bit in CORE[row] if bit != "X"})


def unit(column, row, kind, bit=None):
    """One unit at an array position. kind: 'unit', 'spare' (gates on VBN, the rest on VSS) or 'dummy' (all on VSS)."""
    x, y = column * PITCH_X, row * PITCH_Y
    lower = canvas.mos(x, y + LOWER_Y, FINGER, LENGTH, FINGERS)
    upper = canvas.mos(x, y + UPPER_Y, FINGER, LENGTH, FINGERS)
    lower_gate = lower.gate_strap(above=False)
    upper_gate = upper.gate_strap(above=True)
    low, up = lower.stripes, upper.stripes

    # lower sources to the row's VSS strap
    for stripe in low[0::2]:
        canvas.via(centre(stripe), y + VSS_Y)

    # middle node: lower drains up, upper sources down, one bar
    for stripe in low[1::2]:
        canvas.box("Metal1", stripe[0], stripe[3], stripe[2], y + M_BAR[1])
    for stripe in up[0::2]:
        canvas.box("Metal1", stripe[0], y + M_TRACKS[0] - 0.18, stripe[2], stripe[1])
    canvas.box("Metal1", low[0][0], y + M_BAR[0], low[-1][2], y + M_BAR[1])

    # upper drains joined on Metal2
    for stripe in up[1::2]:
        canvas.via(centre(stripe), y + S_STRAP_Y)
    hline("Metal2", centre(up[1]) - 0.145, centre(up[3]) + 0.145, y + S_STRAP_Y)

    if kind == "unit":
        slot = row_bits(row - 1).index(bit)
        if bit in LEFT_RAILS:
            canvas.via(centre(low[1]), y + M_TRACKS[slot])
        lift = centre(up[2])
        canvas.via(lift, y + S_STRAP_Y, "Metal2", "Metal3")
        canvas.via(lift, y + S_TRACKS[slot], "Metal2", "Metal3")
        vline("Metal3", lift, y + S_STRAP_Y, y + S_TRACKS[slot])
        return lower_gate, upper_gate

    # spare and dummy: middle node, upper drains and lower sources all on VSS
    canvas.box("Metal1", low[0][0], low[0][3], low[0][2], y + M_TRACKS[0] - 0.18)
    for stripe in up[1::2]:
        canvas.box("Metal1", stripe[0], y + M_BAR[1], stripe[2], stripe[1])
    if kind == "dummy":
        canvas.box("Metal1", low[0][0], lower_gate[1], low[0][2], low[0][1])
        canvas.box("Metal1", low[0][0], lower_gate[1], lower_gate[2], lower_gate[3])
        canvas.box("Metal1", up[0][0], up[0][3], up[0][2], upper_gate[3])
        canvas.box("Metal1", up[0][0], upper_gate[1], upper_gate[2], upper_gate[3])
    return lower_gate, upper_gate


LEFT_RAILS = {"VBN": 0.6, 1: 1.2, 2: 1.8, 3: 2.4, 4: 3.0}
RIGHT_RAILS = {bit: (COLUMNS - 1) * PITCH_X + 0.6 + 0.6 * bit for bit in range(5)}
RING = (-1.6, -0.6, COLUMNS * PITCH_X, COLUMNS * PITCH_X + 1.0)
BOTTOM = (-0.9, -0.1)


def core_x(column):
    return column * PITCH_X


def row_wiring(row):
    """VSS strap and substrate tie of a row; on core rows also the VBN lines and the M and S tracks."""
    y = row * PITCH_Y
    left, right = RING[0] + 0.5, RING[3] - 0.5
    hline("Metal2", left, right, y + VSS_Y)
    for x in (left, right):
        canvas.via(x, y + VSS_Y)
    canvas.ptap(RING[0], y + TIE[0], RING[3], y + TIE[1])
    start = y + (BOTTOM[1] if row == 0 else TIE[1] - PITCH_Y)
    for x1, x2 in ((RING[0], RING[1]), (RING[2], RING[3])):
        canvas.ptap(x1, start, x2, y + TIE[0])

        # bridge the Metal1 of abutting ties
        for joint in (start, y + TIE[0]):
            canvas.box("Metal1", x1 + 0.08, joint - 0.3, x2 - 0.08, joint + 0.3)
    if not 0 < row < ROWS - 1:
        return
    first, last = core_x(1), core_x(COLUMNS - 2)

    # VBN on both gate straps, out to the left rail on Metal2
    for gate_y in (LOWER_Y - 0.18 - 0.15, UPPER_Y + FINGER + 0.18 + 0.15):
        canvas.box("Metal1", first + 0.34, y + gate_y - 0.13, last + 3.48, y + gate_y + 0.13)
        canvas.via(first + 0.5, y + gate_y)
        hline("Metal2", LEFT_RAILS["VBN"], first + 0.5, y + gate_y)
        canvas.via(LEFT_RAILS["VBN"], y + gate_y, "Metal2", "Metal3")

    # middle-node tracks to the left rails, drain tracks to the right rails
    bits = row_bits(row - 1)
    for slot, bit in enumerate(bits):
        units = [column for column in range(1, COLUMNS - 1) if CORE[row - 1][column - 1] == str(bit)]
        if bit in LEFT_RAILS:
            hline("Metal2", LEFT_RAILS[bit], core_x(units[-1]) + 1.03, y + M_TRACKS[slot])
            canvas.via(LEFT_RAILS[bit], y + M_TRACKS[slot], "Metal2", "Metal3")
        hline("Metal2", core_x(units[0]) + 1.91, RIGHT_RAILS[bit], y + S_TRACKS[slot])
        canvas.via(RIGHT_RAILS[bit], y + S_TRACKS[slot], "Metal2", "Metal3")


def rails():
    """Vertical Metal3 joining the core rows: VBN and middle nodes at the left, drains at the right."""
    bottom, top = PITCH_Y, (ROWS - 1) * PITCH_Y
    for name, x in LEFT_RAILS.items():
        vline("Metal3", x, bottom, top)
    for bit, x in RIGHT_RAILS.items():
        vline("Metal3", x, bottom, top + 2.0)
    canvas.ptap(RING[0], BOTTOM[0], RING[3], BOTTOM[1])


# steering pairs above the array, one row a bit: finger width and fingers a side
STEERING = {0: (1.0, 1), 1: (2.0, 1), 2: (2.0, 2), 3: (2.0, 4), 4: (2.0, 8)}
STEER_X = 4.0
STEER_Y = ROWS * PITCH_Y + 2.5
STEER_PITCH = 6.0
FINGER_PITCH = 1.2


def order(count):
    """Common-centroid order of count fingers a side: AB, ABBA, ABBAABBA and so on."""
    if count == 1:
        return "AB"
    return "ABBA" * (count // 2)


def steering(bit):
    """One bit's steering pair with a dummy finger at each end; returns the y of its lines."""
    width, count = STEERING[bit]
    y = STEER_Y + bit * STEER_PITCH
    lines = {"S": y - 0.5, "OUTN": y - 1.0, "OUTP": y - 1.5, "TT": y + width + 0.9, "TB": y + width + 1.4}
    fingers = "D" + order(count) + "D"
    for index, kind in enumerate(fingers):
        device = canvas.mos(STEER_X + index * FINGER_PITCH, y, width, 0.13, 1)
        source, drain = device.stripes
        pad = device.gate_strap(above=True)
        canvas.box("Metal1", source[0], lines["S"] - 0.1, source[2], source[1])
        canvas.via(centre(source), lines["S"])
        if kind == "D":
            canvas.box("Metal1", drain[0], lines["S"] - 0.1, drain[2], drain[1])
            canvas.via(centre(drain), lines["S"])
            canvas.box("Metal1", source[0], source[3], drain[2], pad[3])
            continue
        out = lines["OUTN" if kind == "A" else "OUTP"]
        canvas.box("Metal1", drain[0], out - 0.1, drain[2], drain[1])
        canvas.via(centre(drain), out)
        gate = lines["TT" if kind == "A" else "TB"]
        gate_x = centre(pad)
        canvas.box("Metal1", gate_x - 0.13, pad[1], gate_x + 0.13, gate + 0.1)
        canvas.via(gate_x, gate)
    right = STEER_X + (len(fingers) - 1) * FINGER_PITCH + 1.0
    return y, lines, right


def array():
    """The core units, the spare and the dummy ring, with the row wiring."""
    gates = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            inside = 0 < row < ROWS - 1 and 0 < column < COLUMNS - 1
            code = CORE[row - 1][column - 1] if inside else None
            if code is None:
                unit(column, row, "dummy")
            elif code == "X":
                gates[(row, column)] = unit(column, row, "spare")
            else:
                gates[(row, column)] = unit(column, row, "unit", int(code))
    return gates


OUT_X = {"OUTN": RING[3] + 1.5, "OUTP": RING[3] + 2.3}

# bit drive: ten inverters in a row above the steering pairs, a and b of each bit side by side
INVERTER_PITCH = 2.4
INVERTER_Y = STEER_Y + 5 * STEER_PITCH + 3.0
INVERTER_END = STEER_X + 10 * INVERTER_PITCH
NMOS_Y, PMOS_Y = INVERTER_Y, INVERTER_Y + 2.2


def inverter(index, gate_lines):
    """One inverter; returns the x and y of its input via and its output Metal2 line."""
    x = STEER_X + index * INVERTER_PITCH
    lower = canvas.mos(x, NMOS_Y, 0.5, 0.13, 1)
    upper = canvas.mos(x, PMOS_Y, 1.0, 0.13, 1, "pmos")
    low_pad = lower.gate_strap(above=True)
    up_pad = upper.gate_strap(above=False)
    canvas.box("Metal1", x + 0.05, low_pad[1], low_pad[2], up_pad[3])
    source, drain = lower.stripes
    canvas.box("Metal1", source[0], NMOS_Y - 1.0, source[2], source[3])
    source, drain_p = upper.stripes
    canvas.box("Metal1", source[0], source[1], source[2], PMOS_Y + 2.7)
    out_x = centre(drain)
    canvas.via(out_x, (drain[1] + drain[3]) / 2)
    canvas.via(out_x, (drain_p[1] + drain_p[3]) / 2)
    vline("Metal2", out_x, (drain[1] + drain[3]) / 2, (drain_p[1] + drain_p[3]) / 2)
    middle = (low_pad[3] + up_pad[1]) / 2
    canvas.via(x + 0.205, middle)
    return (x + 0.205, middle), out_x


def bit_drive(ends):
    """Ten inverters, their rails and their outputs down to the steering pairs' gate lines."""
    top = PMOS_Y + 2.2
    canvas.box("NWell", STEER_X - 1.0, PMOS_Y - 0.6, INVERTER_END + 0.5, top + 1.3)
    vdd = canvas.pcell("ntap1", {"w": f"{INVERTER_END - STEER_X + 0.5:.3f}u", "l": "1.0u"}, STEER_X - 0.5, top)
    canvas.ptap(RING[0], NMOS_Y - 1.6, INVERTER_END, NMOS_Y - 0.6)

    # the ties above the array join the ring on Metal1
    canvas.box("Metal1", RING[0] + 0.1, (ROWS - 1) * PITCH_Y + TIE[0], RING[1] - 0.1, NMOS_Y - 0.7)
    for bit in range(5):
        gate_a, out_a = inverter(2 * bit, ends)
        gate_b, out_b = inverter(2 * bit + 1, ends)
        hline("Metal2", out_a, gate_b[0] + 0.145, gate_b[1])
        vline("Metal2", gate_a[0], gate_a[1], top + 2.5)
        canvas.label(f"T{bit}", "Metal2", gate_a[0] - 0.1, top + 2.1, gate_a[0] + 0.1, top + 2.5)
        for out_x, name in ((out_a, "TB"), (out_b, "TT")):
            lift_y = (NMOS_Y + 0.25)
            canvas.via(out_x, lift_y, "Metal2", "Metal3")
            canvas.via(out_x, ends[bit][name], "Metal2", "Metal3")
            vline("Metal3", out_x, ends[bit][name] - 0.1, lift_y + 0.1)
    return vdd


def steering_wiring():
    """Steering pairs, their sources to the array's rails and their drains to the output buses."""
    ends = {}
    for bit in range(5):
        y, lines, right = steering(bit)
        hline("Metal2", STEER_X - 0.3, RIGHT_RAILS[bit], lines["S"])
        canvas.via(RIGHT_RAILS[bit], lines["S"], "Metal2", "Metal3")
        vline("Metal3", RIGHT_RAILS[bit], (ROWS - 1) * PITCH_Y, lines["S"] + 0.1)
        for name in ("OUTN", "OUTP"):
            hline("Metal2", STEER_X - 0.3, OUT_X[name], lines[name])
            canvas.via(OUT_X[name], lines[name], "Metal2", "Metal3")
        for name in ("TT", "TB"):
            hline("Metal2", STEER_X - 0.3, INVERTER_END, lines[name])
        ends[bit] = lines
    for name, x in OUT_X.items():
        vline("Metal3", x, ends[0][name] - 0.1, ends[4][name] + 0.1, 0.4)
    return ends


if __name__ == "__main__":
    array()
    for row in range(ROWS):
        row_wiring(row)
    rails()
    ends = steering_wiring()
    canvas.ptap(RING[0], STEER_Y + 5 * STEER_PITCH - 0.5, RING[3], STEER_Y + 5 * STEER_PITCH + 0.3)
    vdd_cell, vdd_place = bit_drive(ends)

    # ports
    supply = canvas.shapes_of(vdd_cell, vdd_place, "Metal1")[0]
    canvas.label("VDD", "Metal1", supply[0] + 0.2, supply[1] + 0.1, supply[0] + 1.2, supply[3] - 0.1)
    canvas.label("VSS", "Metal1", RING[0] + 0.2, BOTTOM[0] + 0.2, RING[0] + 1.2, BOTTOM[1] - 0.2)
    canvas.label("VBN", "Metal3", LEFT_RAILS["VBN"] - 0.1, PITCH_Y, LEFT_RAILS["VBN"] + 0.1, PITCH_Y + 0.4)
    for name, x in OUT_X.items():
        canvas.label(name, "Metal3", x - 0.2, ends[0][name] - 0.1, x + 0.2, ends[0][name] + 0.3)
    canvas.write("build/gds/dac.gds")
    print("wrote build/gds/dac.gds")
