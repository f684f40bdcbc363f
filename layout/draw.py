# ----------------------------------------------------------------
# draw.py  rows, tracks and pins for the drawn cells
# ----------------------------------------------------------------
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCells

# ---------------------------------------------------------------- layers
LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "Metal2.pin": (10, 2),
    "pSD":        (14, 0),
    "NWell":      (31, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "Via4":       (66, 0),
    "Metal5":     (67, 0),
    "TopVia1":    (125, 0),
    "TopMetal1":  (126, 0),
}

# ---------------------------------------------------------------- rules used
TRACK_PITCH = 0.6     # Metal2 tracks, 0.29 wide
PAD = 0.29            # Metal1 and Metal2 landing around a 0.19 Via1
GAP = 0.6             # active to active between columns
GROUP_GAP = 1.2       # NMOS group to PMOS group, clears the n-well
WELL = 0.31           # n-well around p+ active


class Cell:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.columns = []
        self.links = []
        self.anchors = []
        self.pmos_span = None
        self.implant = None
        self.wells = []

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("Metal1", x, y, PAD)
        self.square("Via1", x, y, 0.19)
        self.square("Metal2", x, y, PAD)

    def pcell(self, name, params, x, y=0.0, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
        return cell

    # ---------------------------------------------------------------- row columns
    def mos(self, name, kind, drain, gate, source, w, l, ng, x):
        """Place one kit transistor with its active corner at (x, 0)."""
        cell = self.pcell(kind, {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": ng}, x)
        metal = self.layout.layer(*LAYERS["Metal1"])
        poly = self.layout.layer(*LAYERS["GatPoly"])
        stripes = sorted({(s.box.left, s.box.right, s.box.top) for s in cell.shapes(metal).each()})
        gates = sorted({(s.box.left, s.box.right, s.box.bottom) for s in cell.shapes(poly).each()})
        dbu = self.layout.dbu
        for k, (left, right, top) in enumerate(stripes):
            net = source if k % 2 == 0 else drain
            self.links.append(("up", x + (left + right) / 2 * dbu, top * dbu, net))
        for left, right, bottom in gates:
            self.box("GatPoly", x + left * dbu, -0.2, x + right * dbu, bottom * dbu + 0.01)
        self.gate(x + gates[0][0] * dbu, x + gates[-1][1] * dbu, gate)
        width = (stripes[-1][1] + 70) * dbu
        if kind == "pmos":
            self.pmos_span = (min(self.pmos_span[0], x), max(self.pmos_span[1], x + width)) \
                if self.pmos_span else (x, x + width)
            self.implant = (min(self.implant[0], x), max(self.implant[1], x + width)) \
                if self.implant else (x, x + width)
        self.columns.append((name, x, x + width, w / ng))
        return x + width

    def gate(self, x1, x2, net):
        """Join the gate fingers below the active and contact them on Metal1."""
        center = (x1 + x2) / 2
        left, right = min(x1, center - 0.15), max(x2, center + 0.15)
        self.box("GatPoly", left, -0.58, right, -0.17)
        self.square("Cont", center, -0.42, 0.16)
        self.box("Metal1", center - 0.13, -0.55, center + 0.13, -0.29)
        self.links.append(("down", center, -0.42, net))

    def tap(self, net, x, well=False, height=1.0):
        """Substrate or n-well tie, a 0.3 um active strip of contacts."""
        self.box("Activ", x, 0, x + 0.3, height)
        if not well:
            self.box("pSD", x - 0.03, -0.03, x + 0.33, height + 0.03)
        count = int((height - 0.14 + 0.18) / 0.34)
        start = (height - (count * 0.34 - 0.18)) / 2
        for k in range(count):
            self.box("Cont", x + 0.07, start + k * 0.34, x + 0.23, start + k * 0.34 + 0.16)
        self.box("Metal1", x + 0.07, start - 0.05, x + 0.23, height)
        self.links.append(("up", x + 0.15, height, net))
        if well:
            self.pmos_span = (min(self.pmos_span[0], x), max(self.pmos_span[1], x + 0.3)) \
                if self.pmos_span else (x, x + 0.3)
        return x + 0.3

    def feed(self, net, x):
        """Metal1 column that joins a net's gate track to its drain track."""
        self.links.append(("up", x + 0.15, -0.42, net))
        self.links.append(("down", x + 0.15, -0.42, net))
        self.box("Metal1", x + 0.07, -0.42, x + 0.23, 0.0)
        return x + 0.3

    # ---------------------------------------------------------------- tracks
    def route(self, upper, lower, ports):
        """Run each net on its Metal2 track, with Metal1 stubs from the row."""
        row_top = max(y for side, _, y, _ in self.links if side == "up")
        base = row_top + WELL + 0.5
        heights = {("up", net): base + k * TRACK_PITCH for k, net in enumerate(upper) if net}
        heights.update({("down", net): -1.1 - k * TRACK_PITCH for k, net in enumerate(lower)})
        spans = {}
        for side, x, y, net in self.links:
            track = heights[(side, net)]
            self.box("Metal1", x - 0.08, y, x + 0.08, track)
            self.via1(x, track)
            low, high = spans.get((side, net), (x, x))
            spans[(side, net)] = (min(low, x), max(high, x))
        for side, x, net in self.anchors:
            low, high = spans[(side, net)]
            spans[(side, net)] = (min(low, x), max(high, x))
        left = min(low for low, _ in spans.values()) - 1.0
        for (side, net), (low, high) in spans.items():
            y = heights[(side, net)]
            if net in ports and ports[net] == side:
                low = left
                self.box("Metal2.pin", left, y - 0.145, left + 0.6, y + 0.145)
                index = self.layout.layer(*LAYERS["Metal2.pin"])
                self.top.shapes(index).insert(db.DText(net, db.DTrans(left + 0.3, y)))
            self.box("Metal2", low - 0.145, y - 0.145, high + 0.145, y + 0.145)
        if self.implant:
            self.box("pSD", self.implant[0] - 0.18, -0.3, self.implant[1] + 0.18, row_top + 0.3)
        if self.pmos_span:
            self.box("NWell", self.pmos_span[0] - WELL, -WELL, self.pmos_span[1] + WELL, row_top + WELL)
        return heights

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
