# Drawing primitives of the ASSRA layout scripts: layers, boxes, wires, vias, labels and PCells
import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0),
    "salblock": (28, 0), "nwell": (31, 0), "nbl": (32, 0), "thickox": (44, 0),
    "extblock": (111, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}
VIA = {1: 19, 2: 29, 3: 49, 4: 66}
PIN, TEXT = 2, 25

# Smallest square pad that keeps a lone intermediate metal above its minimum area
PAD = 0.4
VIA_HALF = 0.095


class Drawing:
    """One top cell of the kit's technology, drawn in micrometres."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self._pcells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def metal(self, level, datatype=0):
        return self.layout.layer(METAL[level], datatype)

    def box(self, layer, x1, y1, x2, y2):
        if isinstance(layer, str):
            layer = self.layer(layer)
        self.top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, level, x1, y1, x2, y2, width=0.3):
        """A straight segment on a metal, horizontal or vertical, running half its width past each end."""
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire on metal {level} from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        half = width / 2
        self.box(self.metal(level), min(x1, x2) - half, min(y1, y2) - half,
                 max(x1, x2) + half, max(y1, y2) + half)

    def vwire(self, level, x, y1, y2, width=0.3):
        self.wire(level, x, y1, x, y2, width)

    def hwire(self, level, y, x1, x2, width=0.3):
        self.wire(level, x1, y, x2, y, width)

    def via_up(self, level, x, y):
        """One via from metal level to the metal above."""
        self.via(level, level + 1, x, y)

    def via(self, lower, upper, x, y, pad=PAD):
        """A stack of single vias from metal lower to metal upper, with a pad on every metal."""
        for level in range(lower, upper):
            self.box(self.layout.layer(VIA[level], 0), x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
        for level in range(lower, upper + 1):
            self.box(self.metal(level), x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def contact(self, x, y):
        """Poly to Metal1 contact, for a gate pad that the script draws on poly."""
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(self.metal(1), x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def label(self, level, name, x, y):
        """A port: pin shape and text on the metal that carries the net."""
        self.box(self.metal(level, PIN), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.metal(level, TEXT)).insert(pya.DText(name, x, y))

    def place(self, name, params, x, y, rotation=0, mirror=False):
        """An instance of the kit's PCell; equal parameters share one cell, since the PCells run one at a time."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            self._pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self._pcells[key]
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, mirror, x, y)))
        return cell

    def tap_strip(self, kind, x1, y1, x2, y2):
        """ptap1 or ntap1 as a strip, vertical or horizontal, at least 1 um wide."""
        width, length = sorted((x2 - x1, y2 - y1))
        params = {"w": "%gu" % round(width, 3), "l": "%gu" % round(length, 3)}
        if x2 - x1 < y2 - y1:
            self.place(kind, params, x1, y1)
        else:
            self.place(kind, params, x2, y1, 90)

    def mos(self, kind, w, l, x, y, gate_end="top"):
        """A one-finger sg13_hv MOS turned upright, its channel running up from (x, y).

        The lower diffusion's contact is 'bottom', the upper one's 'top', and the gate gets a poly
        pad with a Metal1 landing on its left, near the end named by gate_end. Every terminal has a
        Via1 on it, so the script joins them on Metal2. 'box' is the unit's outline without implants.
        """
        self.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x + w, y, 90)
        bottom = (x + w / 2, y + 0.15)
        top = (x + w / 2, y + l + 0.53)
        for tx, ty in (bottom, top):
            self.via(1, 2, tx, ty)
        gate_y = y + 0.14 + l if gate_end == "top" else y + 0.54
        gate_x = x - 0.45
        self.box("poly", x - 0.65, gate_y - 0.2, x, gate_y + 0.2)
        self.box("cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
        self.via(1, 2, gate_x, gate_y)
        return {"bottom": bottom, "top": top, "gate": (gate_x, gate_y),
                "box": (x - 0.65, y, x + w, y + l + 0.68)}

    def write(self, path):
        self.layout.write(path)
