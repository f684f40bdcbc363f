# ----------------------------------------------------------------
# sample_hold.py  layout of the bottom-plate sampler
# ----------------------------------------------------------------
import sys

from draw import GAP, GROUP_GAP, Cell

# ---------------------------------------------------------------- devices
# name     kind    drain     gate      source    w      l      ng
INPUT_N = [("xs1n",  "nmos",  "IN",      "trk",     "OUT",     1.4,   0.2,   1)]
INPUT_P = [("xs1p",  "pmos",  "IN",      "trk_b",   "OUT",     2.8,   0.2,   2)]
TRACK_P = [("xh3p",  "pmos",  "trk",     "trk_b",   "VIN",     0.6,   0.13,  1)]
TRACK_N = [("xh3n",  "nmos",  "trk",     "trk_b",   "VSS",     0.75,  0.13,  1)]
TRACK_B_N = [("xh1n",  "nmos",  "trk_b",   "ck2",     "VSS",     0.3,   0.13,  1)]
TRACK_B_P = [("xh1p",  "pmos",  "trk_b",   "ck2",     "VIN",     1.25,  0.13,  1)]
DELAY2_P = [("xd2p",  "pmos",  "ck2",     "ck1",     "VIN",     0.75,  0.13,  1)]
DELAY2_N = [("xd2n",  "nmos",  "ck2",     "ck1",     "VSS",     0.75,  0.13,  1)]
DELAY3_N = [("xd3n",  "nmos",  "ck3",     "ck2",     "VSS",     0.3,   0.13,  1)]
DELAY3_P = [("xd3p",  "pmos",  "ck3",     "ck2",     "VIN",     1.25,  0.13,  1)]
DELAY4_P = [("xd4p",  "pmos",  "ck4",     "ck3",     "VIN",     0.6,   0.13,  1)]
DELAY4_N = [("xd4n",  "nmos",  "ck4",     "ck3",     "VSS",     0.75,  0.13,  1)]
PLATE_N = [
    ("xs2",   "nmos",  "bot",     "bot_on",  "VSS",     1.0,   0.13,  1),
    ("xb2n",  "nmos",  "ba",      "ck4",     "VSS",     1.0,   0.13,  1),
    ("xb1n",  "nmos",  "bot_on",  "ck1",     "ba",      1.0,   0.13,  1),
]
PLATE_P = [
    ("xb2p",  "pmos",  "bot_on",  "ck4",     "VIN",     1.0,   0.13,  1),
    ("xb1p",  "pmos",  "bot_on",  "ck1",     "VIN",     0.4,   0.13,  1),
]
GATE_P = [
    ("xg1p",  "pmos",  "ck1",     "CK",      "VIN",     1.0,   0.13,  1),
    ("xg2p",  "pmos",  "ck1",     "SAMPLE",  "gc",      0.75,  0.13,  1),
    ("xg3p",  "pmos",  "gc",      "sd2",     "VIN",     0.75,  0.13,  1),
]
GATE_N = [
    ("xg1n",  "nmos",  "ck1",     "CK",      "ga",      0.5,   0.13,  1),
    ("xg2n",  "nmos",  "ga",      "SAMPLE",  "VSS",     0.4,   0.13,  1),
    ("xg3n",  "nmos",  "ga",      "sd2",     "VSS",     0.4,   0.13,  1),
]
HOLD_OFF2_N = [("xe2n",  "nmos",  "sd2",     "sd1",     "VSS",     0.15,  2.0,   1)]
HOLD_OFF2_P = [("xe2p",  "pmos",  "sd2",     "sd1",     "VIN",     0.3,   2.0,   1)]
HOLD_OFF1_P = [("xe1p",  "pmos",  "sd1",     "SAMPLE",  "VIN",     0.3,   2.0,   1)]
HOLD_OFF1_N = [("xe1n",  "nmos",  "sd1",     "SAMPLE",  "VSS",     0.15,  2.0,   1)]
HOLD = (16.33, 16.33)     # cap_cmim w, l: 400 fF
CLOSE = 0.3               # device to device within one part

# ---------------------------------------------------------------- row
# The stages stand in signal order from the input switch back to CK, with
# the plate switch among the bottom-plate gates, so that only ck1 passes
# over other stages. Every other stage is mirrored, so two PMOS parts share
# one n-well and tie. Each driven net crosses the row in a feed beside its
# driver, on the side of its loads.
ROW = [
    ("tie", "VSS"), INPUT_N, INPUT_P, ("tie", "VIN"), TRACK_P, ("feed", "trk"), TRACK_N,
    ("tie", "VSS"), TRACK_B_N, ("feed", "trk_b"), TRACK_B_P, ("tie", "VIN"),
    DELAY2_P, ("feed", "ck2"), DELAY2_N, DELAY3_N, ("feed", "ck3"), DELAY3_P,
    ("tie", "VIN"), DELAY4_P, ("feed", "ck4"), DELAY4_N, ("tie", "VSS"),
    PLATE_N, ("feed", "bot_on"), PLATE_P, ("tie", "VIN"), ("feed", "ck1"), GATE_P, GATE_N,
    ("tie", "VSS"), HOLD_OFF2_N, ("feed", "sd2"), HOLD_OFF2_P, ("tie", "VIN"),
    HOLD_OFF1_P, ("feed", "sd1"), HOLD_OFF1_N, ("tie", "VSS"),
]

# ---------------------------------------------------------------- tracks
# Short nets share tracks end to end, nearest the row. The supply and port
# tracks run outside them, and the plate tracks on top, a spare track apart.
# ck1 passes four stages, so it takes the gate track next to the row alone,
# with a spare track beside it. SAMPLE and CK run the whole row and keep a
# spare track from each other and from the chain.
UPPER_OUTER = ["VSS", "VIN", "IN", "", "bot", "", "OUT"]
LOWER_INNER = ["ck1", ""]
LOWER_OUTER = ["", "SAMPLE", "", "CK"]
PORTS = {"IN": "up", "OUT": "up", "CK": "down", "SAMPLE": "down", "VIN": "up", "VSS": "up"}


def place_row(cell, x):
    """Place the row from x; devices of one part stand CLOSE apart."""
    well = False
    edges = {"nmos": -1e9, "pmos": -1e9}
    for item in ROW:
        if isinstance(item, tuple):
            kind, net = item
            if kind == "tie":
                x = cell.tap(net, x, well=(net == "VIN")) + GAP
            else:
                x = cell.feed(net, x) + GAP
            continue
        kind = item[0][1]
        other = "nmos" if kind == "pmos" else "pmos"
        if (kind == "pmos") != well:
            cell.close_well()
            well = kind == "pmos"
        x = max(x, edges[other] + GROUP_GAP)
        for name, kind, drain, gate, source, w, l, ng in item:
            x = cell.mos(name, kind, drain, gate, source, w, l, ng, x) + CLOSE
        edges[kind] = x - CLOSE
        x += GAP - CLOSE
    return x


def shared_tracks(cell, side, outer):
    """Pack the nets that are not on an outer track onto shared tracks."""
    spans = {}
    for link_side, x, _, net in cell.links:
        if link_side == side and net not in outer:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    ends = []
    tracks = []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for k, end in enumerate(ends):
            if low - end > 0.89:  # track ends 0.6 um apart
                ends[k] = high
                tracks[k].append(net)
                break
        else:
            ends.append(high)
            tracks.append([net])
    return [" ".join(nets) for nets in tracks]


def main(path):
    cell = Cell("sample_hold")

    # hold capacitor on the left, the top-plate stack between it and the row
    plate = 0.0
    top_stack = plate + HOLD[0] + 1.5
    place_row(cell, top_stack + 2.0)
    plate_switch = next(x for side, x, _, net in cell.links if net == "bot")
    bottom_stack = plate_switch - 0.6
    cell.anchors += [("up", bottom_stack, "bot"), ("up", top_stack, "OUT")]
    upper = shared_tracks(cell, "up", UPPER_OUTER) + UPPER_OUTER
    lower = LOWER_INNER + shared_tracks(cell, "down", LOWER_INNER + LOWER_OUTER) + LOWER_OUTER
    heights = cell.route(upper, lower, PORTS)

    # The bottom plate reaches the plate switch on a Metal5 strap over the row.
    y_bottom, y_top = heights[("up", "bot")], heights[("up", "OUT")]
    lowest = min(heights.values())
    cell.pcell("cmim", {"w": f"{HOLD[0]}u", "l": f"{HOLD[1]}u"}, plate,
               min(y_bottom - 0.3, max(lowest, y_top + 1.0 - HOLD[1])))
    cell.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5"}, bottom_stack, y_bottom)
    cell.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1"}, top_stack, y_top)
    cell.box("Metal5", plate + HOLD[0], y_bottom - 0.31, bottom_stack + 0.35, y_bottom + 0.31)
    cell.box("TopMetal1", plate + HOLD[0] - 1.0, y_top - 0.82, top_stack + 0.82, y_top + 0.82)
    cell.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
