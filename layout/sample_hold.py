# ----------------------------------------------------------------
# sample_hold.py  layout of the bottom-plate sampler
# ----------------------------------------------------------------
import sys

from draw import GAP, GROUP_GAP, Cell

# ---------------------------------------------------------------- devices
# name     kind    drain     gate      source    w      l      ng
NMOS = [
    ("xe1n",  "nmos",  "sd1",     "SAMPLE",  "VSS",     0.15,  2.0,   1),
    ("xe2n",  "nmos",  "sd2",     "sd1",     "VSS",     0.15,  2.0,   1),
    ("xg1n",  "nmos",  "ck1",     "CK",      "ga",      1.0  ,   0.13,  1),
    ("xg2n",  "nmos",  "ga",      "SAMPLE",  "VSS",     0.8  ,   0.13,  1),
    ("xg3n",  "nmos",  "ga",      "sd2",     "VSS",     0.8  ,   0.13,  1),
    ("xd2n",  "nmos",  "ck2",     "ck1",     "VSS",     1.5  ,   0.13,  1),
    ("xd3n",  "nmos",  "ck3",     "ck2",     "VSS",     0.6  ,   0.13,   1),
    ("xd4n",  "nmos",  "ck4",     "ck3",     "VSS",     1.5  ,   0.13,   1),
    ("xb1n",  "nmos",  "bot_on",  "ck1",     "ba",      2.0  ,   0.13,  1),
    ("xb2n",  "nmos",  "ba",      "ck4",     "VSS",     2.0  ,   0.13,  1),
    ("xh1n",  "nmos",  "trk_b",   "ck2",     "VSS",     0.6  ,   0.13,  1),
    ("xh3n",  "nmos",  "trk",     "trk_b",   "VSS",     1.5  ,   0.13,  1),
    ("xs2",   "nmos",  "bot",     "bot_on",  "VSS",     1.0,   0.13,  1),
    ("xs1n",  "nmos",  "IN",      "trk",     "OUT",     1.4,   0.2,   1),
]
PMOS = [
    ("xs1p",  "pmos",  "IN",      "trk_b",   "OUT",     2.8,   0.2,   2),
    ("xh3p",  "pmos",  "trk",     "trk_b",   "VIN",     1.2  ,   0.13,  1),
    ("xh1p",  "pmos",  "trk_b",   "ck2",     "VIN",     2.5  ,   0.13,  1),
    ("xb2p",  "pmos",  "bot_on",  "ck4",     "VIN",     2.0  ,   0.13,  1),
    ("xb1p",  "pmos",  "bot_on",  "ck1",     "VIN",     0.8  ,   0.13,  1),
    ("xd4p",  "pmos",  "ck4",     "ck3",     "VIN",     1.2  ,   0.13,   1),
    ("xd3p",  "pmos",  "ck3",     "ck2",     "VIN",     2.5  ,   0.13,   1),
    ("xd2p",  "pmos",  "ck2",     "ck1",     "VIN",     1.5  ,   0.13,  1),
    ("xg3p",  "pmos",  "gc",      "sd2",     "VIN",     1.5  ,   0.13,  1),
    ("xg2p",  "pmos",  "ck1",     "SAMPLE",  "gc",      1.5  ,   0.13,  1),
    ("xg1p",  "pmos",  "ck1",     "CK",      "VIN",     2.0  ,   0.13,  1),
    ("xe2p",  "pmos",  "sd2",     "sd1",     "VIN",     0.3,   2.0,   1),
    ("xe1p",  "pmos",  "sd1",     "SAMPLE",  "VIN",     0.3,   2.0,   1),
]
HOLD = (16.33, 16.33)     # cap_cmim w, l: 400 fF

# ---------------------------------------------------------------- tracks
# Nets that are both drains and gates cross the row between the two groups.
# The plate tracks run on top, a spare track apart, out to their via stacks.
FEEDS = ["sd1", "sd2", "ck1", "ck2", "ck3", "ck4", "bot_on", "trk_b", "trk"]
UPPER = ["VSS", "ga", "ba", "sd1", "sd2", "ck1", "ck2", "ck3", "ck4", "bot_on", "trk_b", "trk",
         "gc", "VIN", "IN", "bot", "", "OUT"]
LOWER = ["CK", "SAMPLE", "sd1", "sd2", "ck1", "ck2", "ck3", "ck4", "bot_on", "trk_b", "trk"]
PORTS = {"IN": "up", "OUT": "up", "CK": "down", "SAMPLE": "down", "VIN": "up", "VSS": "up"}


def main(path):
    cell = Cell("sample_hold")

    # NMOS group, feeds, PMOS group, each group between two ties
    x = cell.tap("VSS", 0.0) + GAP
    for name, kind, drain, gate, source, w, l, ng in NMOS:
        x = cell.mos(name, kind, drain, gate, source, w, l, ng, x) + GAP
    x = cell.tap("VSS", x) + GAP
    for net in FEEDS:
        x = cell.feed(net, x) + GAP
    x = cell.tap("VIN", x + GROUP_GAP - GAP, well=True) + GAP
    for name, kind, drain, gate, source, w, l, ng in PMOS:
        x = cell.mos(name, kind, drain, gate, source, w, l, ng, x) + GAP
    x = cell.tap("VIN", x, well=True) + GAP

    # hold capacitor beside the row, reaching up to its plate tracks
    plate = x + 5.0
    bottom_stack, top_stack = plate - 2.0, plate - 4.5
    cell.anchors += [("up", bottom_stack, "bot"), ("up", top_stack, "OUT")]
    heights = cell.route(UPPER, LOWER, PORTS)
    y_bottom, y_top = heights[("up", "bot")], heights[("up", "OUT")]
    lowest = min(heights.values())
    cell.pcell("cmim", {"w": f"{HOLD[0]}u", "l": f"{HOLD[1]}u"}, plate,
               min(y_bottom - 0.3, max(lowest, y_top + 1.0 - HOLD[1])))
    cell.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5"}, bottom_stack, y_bottom)
    cell.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1"}, top_stack, y_top)
    cell.box("Metal5", bottom_stack - 0.35, y_bottom - 0.31, plate, y_bottom + 0.31)
    cell.box("TopMetal1", top_stack - 0.82, y_top - 0.82, plate + 1.0, y_top + 0.82)
    cell.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
