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
    "Metal5":     (67, 0),
    "TopMetal1":  (126, 0),
}

# ---------------------------------------------------------------- rules used
TRACK_PITCH = 0.6     # Metal2 tracks, 0.29 wide
PAD = 0.29            # Metal1 and Metal2 landing around a 0.19 Via1
GAP = 0.6             # active to active between columns
GROUP_GAP = 1.2       # NMOS group to PMOS group, clears the n-well
WELL_GAP = 2.8        # active to active across two n-wells on different nets
WELL = 0.31           # n-well around p+ active
FIRST_LOWER = 1.1     # row bottom to the first gate track


class Cell:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.start_row(0.0)

    def start_row(self, y):
        """Begin a row of devices whose active areas start at height y."""
        self.y = y
        self.links = []
        self.anchors = []
        self.wells = []
        self.implants = []
        self.well_open = False
        self.implant_open = False

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("Metal1", x, y, PAD)
        self.square("Via1", x, y, 0.19)
        self.square("Metal2", x, y, PAD)

    def pcell(self, name, params, x, y=0.0, mirror=False):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DTrans(db.DTrans.M90, x, y) if mirror else db.DTrans(x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def in_well(self, x1, x2, implant):
        if self.well_open:
            self.wells[-1] = (min(self.wells[-1][0], x1), max(self.wells[-1][1], x2))
        else:
            self.wells.append((x1, x2))
            self.well_open = True
        if not implant:
            self.implant_open = False
        elif self.implant_open:
            self.implants[-1] = (min(self.implants[-1][0], x1), max(self.implants[-1][1], x2))
        else:
            self.implants.append((x1, x2))
            self.implant_open = True

    def close_well(self):
        """End the current n-well, so the next PMOS starts a new one."""
        self.well_open = False
        self.implant_open = False

    # ---------------------------------------------------------------- row columns
    def mos(self, name, kind, drain, gate, source, w, l, ng, x, mirror=False):
        """Place one kit transistor with its active area from x rightwards.

        A mirrored device is flipped left to right, as the right half of a
        symmetric group is drawn.
        """
        y = self.y
        params = {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": ng}
        master = self.layout.create_cell(kind, "SG13_dev", params)
        metal = self.layout.layer(*LAYERS["Metal1"])
        poly = self.layout.layer(*LAYERS["GatPoly"])
        dbu = self.layout.dbu
        stripes = sorted({(s.box.left, s.box.right, s.box.top) for s in master.shapes(metal).each()})
        gates = sorted({(s.box.left, s.box.right, s.box.bottom) for s in master.shapes(poly).each()})
        width = (stripes[-1][1] + 70) * dbu

        def place_x(cell_x):
            return x + width - cell_x * dbu if mirror else x + cell_x * dbu

        self.pcell(kind, params, x + width if mirror else x, y, mirror)
        for k, (left, right, top) in enumerate(stripes):
            net = source if k % 2 == 0 else drain
            self.links.append(("up", place_x((left + right) / 2), y + top * dbu, net))
        spans = []
        for left, right, bottom in gates:
            x1, x2 = sorted((place_x(left), place_x(right)))
            self.box("GatPoly", x1, y - 0.2, x2, y + bottom * dbu + 0.01)
            spans += [x1, x2]
        self.gate(min(spans), max(spans), gate)
        if kind == "pmos":
            self.in_well(x, x + width, implant=True)
        return x + width

    def gate(self, x1, x2, net):
        """Join the gate fingers below the active and contact them on Metal1."""
        y = self.y
        center = (x1 + x2) / 2
        left, right = min(x1, center - 0.15), max(x2, center + 0.15)
        self.box("GatPoly", left, y - 0.58, right, y - 0.17)
        self.square("Cont", center, y - 0.42, 0.16)
        self.box("Metal1", center - 0.13, y - 0.55, center + 0.13, y - 0.29)
        self.links.append(("down", center, y - 0.42, net))

    def tap(self, net, x, well=False, height=1.0):
        """Substrate or n-well tie, a 0.3 um active strip of contacts."""
        y = self.y
        self.box("Activ", x, y, x + 0.3, y + height)
        if not well:
            self.box("pSD", x - 0.03, y - 0.03, x + 0.33, y + height + 0.03)
        count = int((height - 0.14 + 0.18) / 0.34)
        start = (height - (count * 0.34 - 0.18)) / 2
        for k in range(count):
            self.box("Cont", x + 0.07, y + start + k * 0.34, x + 0.23, y + start + k * 0.34 + 0.16)
        self.box("Metal1", x + 0.07, y + start - 0.05, x + 0.23, y + height)
        self.links.append(("up", x + 0.15, y + height, net))
        self.last_tap = x
        if well:
            self.in_well(x, x + 0.3, implant=False)
        return x + 0.3

    def feed(self, net, x):
        """Metal1 column that joins a net's gate track to its drain track."""
        y = self.y
        self.links.append(("up", x + 0.15, y - 0.42, net))
        self.links.append(("down", x + 0.15, y - 0.42, net))
        self.box("Metal1", x + 0.07, y - 0.42, x + 0.23, y)
        return x + 0.3

    # ---------------------------------------------------------------- tracks
    def route(self, upper, lower, ports, pins_at_edge=True):
        """Run each net on its Metal2 track, with Metal1 stubs from the row.

        An entry of upper or lower may name several nets, separated by
        spaces, that share one track side by side. Pins go to the left edge
        of the cell, or with pins_at_edge false to the left end of their own
        track, which keeps a fast net short.
        """
        y0 = self.y
        row_top = max(y for side, _, y, _ in self.links if side == "up")
        base = row_top + WELL + 0.5
        heights = {}
        for k, entry in enumerate(upper):
            for net in entry.split():
                heights[("up", net)] = base + k * TRACK_PITCH
        for k, entry in enumerate(lower):
            for net in entry.split():  # an empty entry leaves a track free
                heights[("down", net)] = y0 - FIRST_LOWER - k * TRACK_PITCH
        spans = {}
        for side, x, y, net in self.links:
            track = heights[(side, net)]
            self.box("Metal1", x - 0.08, y, x + 0.08, track)
            self.via1(x, track)
            low, high = spans.get((side, net), (x, x))
            spans[(side, net)] = (min(low, x), max(high, x))
        for side, x, net in self.anchors:
            low, high = spans.get((side, net), (x, x))
            spans[(side, net)] = (min(low, x), max(high, x))
        left = min(low for low, _ in spans.values()) - 1.0
        for (side, net), (low, high) in list(spans.items()):
            if ports.get(net) == side:
                start = left if pins_at_edge else low
                spans[(side, net)] = (start, max(high, start + 0.6))
                y = heights[(side, net)]
                self.box("Metal2.pin", start, y - 0.145, start + 0.6, y + 0.145)
                index = self.layout.layer(*LAYERS["Metal2.pin"])
                self.top.shapes(index).insert(db.DText(net, db.DTrans(start + 0.3, y)))
        occupied = {}
        for (side, net), (low, high) in sorted(spans.items(), key=lambda item: item[1]):
            y = heights[(side, net)]
            if occupied.get(y, -1e9) > low - 0.6:
                raise ValueError(f"{net} overlaps the net before it on its shared track")
            occupied[y] = high
            self.box("Metal2", low - 0.145, y - 0.145, high + 0.145, y + 0.145)
        for x1, x2 in self.implants:
            self.box("pSD", x1 - 0.18, y0 - 0.3, x2 + 0.18, row_top + 0.3)
        for x1, x2 in self.wells:
            self.box("NWell", x1 - WELL, y0 - WELL, x2 + WELL, row_top + WELL)
        self.channel_top = base + (len(upper) - 1) * TRACK_PITCH + 0.145
        return heights

    def riser(self, x, y1, y2):
        """Metal1 column between two tracks of different rows."""
        self.box("Metal1", x - 0.08, y1, x + 0.08, y2)
        self.via1(x, y1)
        self.via1(x, y2)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
