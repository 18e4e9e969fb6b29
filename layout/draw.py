"""Drawing helpers on the kit's KLayout PCells, shared by the cell scripts."""

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
PIN = 2
LABEL = 25
DBU = 0.001


def um(value):
    return int(round(value / DBU))


class Canvas:
    """One top cell drawn from the kit's PCells and plain boxes, in micrometres."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev", "sg13g2") or db.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("the SG13_dev PCell library is not loaded: run under klayout -zz with KLAYOUT_PATH set")
        self.variants = {}

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose or datatype)

    def box(self, name, x1, y1, x2, y2, purpose=0):
        self.top.shapes(self.layer(name, purpose)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def pcell(self, name, params, x=0.0, y=0.0, mirror=False, rotation=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.add_pcell_variant(self.library, self.library.layout().pcell_id(name), params)
        cell = self.layout.cell(self.variants[key])
        transform = db.Trans(rotation, mirror, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), transform))
        return cell, transform

    def shapes_of(self, cell, transform, name, purpose=0):
        """Boxes of one layer of a placed PCell, in micrometres, sorted by x then y."""
        found = []
        for item in cell.begin_shapes_rec(self.layer(name, purpose)):
            box = item.shape().bbox().transformed(item.trans()).transformed(transform)
            found.append((box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
        return sorted(set(found))

    def mos(self, x, y, width, length, fingers, kind="nmos"):
        """One kit MOS PCell of the given finger width, all in um, with its drawn boxes."""
        params = {"w": f"{width * fingers:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)}
        cell, transform = self.pcell(kind, params, x, y)
        return Device(self, cell, transform)

    def via(self, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
        """A via stack centred on (x, y); returns the top metal's box."""
        cell, transform = self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}, x, y)
        return self.shapes_of(cell, transform, top)[-1]

    def ptap(self, x1, y1, x2, y2):
        """A substrate tie filling the box; returns its Metal1 box."""
        cell, transform = self.pcell("ptap1", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)
        return self.shapes_of(cell, transform, "Metal1")[0]

    def label(self, text, metal, x1, y1, x2, y2):
        """A port: its pin box and its name on the metal's label layer."""
        self.box(metal, x1, y1, x2, y2, PIN)
        self.top.shapes(self.layer(metal, LABEL)).insert(db.Text(text, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))

    def write(self, path):
        self.layout.write(str(path))


class Device:
    """A placed MOS: its source and drain stripes, gate fingers and active area, in um."""

    def __init__(self, canvas, cell, transform):
        self.canvas = canvas
        self.stripes = canvas.shapes_of(cell, transform, "Metal1")
        self.gates = [box for box in canvas.shapes_of(cell, transform, "GatPoly")]
        active = canvas.shapes_of(cell, transform, "Activ")
        self.active = (min(box[0] for box in active), min(box[1] for box in active),
                       max(box[2] for box in active), max(box[3] for box in active))

    def gate_strap(self, above=True):
        """Join every gate finger by a poly bar beyond the active, contacted to Metal1; returns the Metal1 box."""
        return self.gate_group(0, len(self.gates) - 1, above)

    def gate_group(self, first, last, above=True):
        """Join gate fingers first to last by a poly bar beyond the active, contacted to Metal1; returns the Metal1 box."""
        canvas = self.canvas
        left, right = self.gates[first][0], self.gates[last][2]
        middle_x = (left + right) / 2

        # a single short gate gets a bar wide enough for its contact
        left, right = min(left, middle_x - 0.15), max(right, middle_x + 0.15)
        if above:
            edge = max(box[3] for box in self.gates)
            bar = (left, edge, right, edge + 0.3)
        else:
            edge = min(box[1] for box in self.gates)
            bar = (left, edge - 0.3, right, edge)
        canvas.box("GatPoly", *bar)
        middle = (bar[1] + bar[3]) / 2
        # one contact every 0.5 um along the bar, kept 0.07 inside the poly
        count = max(1, int((right - left - 0.14 + 0.18) // 0.5))
        pitch = (right - left - 0.3) / max(1, count - 1) if count > 1 else 0
        for index in range(count):
            centre = left + 0.15 + index * pitch if count > 1 else (left + right) / 2
            centre = round(centre / 0.005) * 0.005
            canvas.box("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        return canvas.box("Metal1", left, middle - 0.13, right, middle + 0.13)
