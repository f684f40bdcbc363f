# ----------------------------------------------------------------
# comparator.py  layout of the StrongARM comparator
# ----------------------------------------------------------------
import sys

from draw import FIRST_LOWER, GAP, GROUP_GAP, TRACK_PITCH, WELL_GAP, Cell

# ---------------------------------------------------------------- devices
# name     kind    drain    gate     source   w      l      ng
# Latch core, left half from the outer end to the middle; the right half
# mirrors it with the other side's devices.
CORE_LEFT_WELL  = ("xy2p", "pmos", "y2",    "x2",     "VIN",   2.0,   0.13,  1)
CORE_LEFT_LATCH = ("xlp1", "pmos", "x1",    "x2",     "p1",    3.0,   0.13,  1)
CORE_LEFT = [
    ("xy2n",  "nmos", "y2",    "x2",     "VSS",   0.9,   0.5,   1),
    ("xrp1",  "nmos", "p1",    "ckd",    "VSS",   0.3,   0.13,  1),
    ("xrx1",  "nmos", "x1",    "ckd",    "VSS",   0.3,   0.13,  1),
    ("xln1",  "nmos", "x1",    "x2",     "VSS",   1.5,   0.13,  1),
]
CORE_RIGHT = [
    ("xln2",  "nmos", "x2",    "x1",     "VSS",   1.5,   0.13,  1),
    ("xrx2",  "nmos", "x2",    "ckd",    "VSS",   0.3,   0.13,  1),
    ("xrp2",  "nmos", "p2",    "ckd",    "VSS",   0.3,   0.13,  1),
    ("xy1n",  "nmos", "y1",    "x1",     "VSS",   0.9,   0.5,   1),
]
CORE_RIGHT_LATCH = ("xlp2", "pmos", "x2",   "x1",     "p2",    3.0,   0.13,  1)
CORE_RIGHT_WELL  = ("xy1p", "pmos", "y1",   "x1",     "VIN",   2.0,   0.13,  1)
# SR latch split by its inputs: the q half beside x2's read inverter, the qb
# half and the output inverter beside x1's, so y1 and y2 stay short. q and
# qb cross the core, but they change only when the decision does.
OUTPUT_LEFT_N = [
    ("xs1n",  "nmos", "q",     "y2",     "sq",    1.2,   0.13,  1),
    ("xs2n",  "nmos", "sq",    "qb",     "VSS",   1.2,   0.13,  1),
]
OUTPUT_LEFT_P = [
    ("xs1p",  "pmos", "q",     "y2",     "VIN",   1.2,   0.13,  1),
    ("xs2p",  "pmos", "q",     "qb",     "VIN",   1.2,   0.13,  1),
]
OUTPUT_RIGHT_N = [
    ("xs3n",  "nmos", "qb",    "y1",     "sqb",   1.2,   0.13,  1),
    ("xs4n",  "nmos", "sqb",   "q",      "VSS",   1.2,   0.13,  1),
    ("xon",   "nmos", "FIRE",  "qb",     "VSS",   0.75,  0.13,  1),
]
OUTPUT_RIGHT_P = [
    ("xs3p",  "pmos", "qb",    "y1",     "VIN",   1.2,   0.13,  1),
    ("xs4p",  "pmos", "qb",    "q",      "VIN",   1.2,   0.13,  1),
    ("xop",   "pmos", "FIRE",  "qb",     "VIN",   1.5,   0.13,  1),
]
TRIM_N = [
    ("xtb4n", "nmos", "trimb4", "TRIM4", "VSS",   0.3,   0.13,  1),
    ("xtb3n", "nmos", "trimb3", "TRIM3", "VSS",   0.3,   0.13,  1),
    ("xtb2n", "nmos", "trimb2", "TRIM2", "VSS",   0.3,   0.13,  1),
    ("xtb1n", "nmos", "trimb1", "TRIM1", "VSS",   0.3,   0.13,  1),
    ("xtb0n", "nmos", "trimb0", "TRIM0", "VSS",   0.3,   0.13,  1),
]
TRIM_P = [
    ("xtb4p", "pmos", "trimb4", "TRIM4", "VIN",   0.6,   0.13,  1),
    ("xtb3p", "pmos", "trimb3", "TRIM3", "VIN",   0.6,   0.13,  1),
    ("xtb2p", "pmos", "trimb2", "TRIM2", "VIN",   0.6,   0.13,  1),
    ("xtb1p", "pmos", "trimb1", "TRIM1", "VIN",   0.6,   0.13,  1),
    ("xtb0p", "pmos", "trimb0", "TRIM0", "VIN",   0.6,   0.13,  1),
]
CLOCK_N = [
    ("xck1n", "nmos", "ckd1",  "CK",     "VSS",   0.15,  0.13,  1),
    ("xck2n", "nmos", "ckd",   "ckd1",   "VSS",   0.6,   0.13,  1),
]
CLOCK_P = [
    ("xck1p", "pmos", "ckd1",  "CK",     "VIN",   0.3,   0.13,  1),
    ("xck2p", "pmos", "ckd",   "ckd1",   "VIN",   1.2,   0.13,  1),
]
# Half of the p2 drain dummy at each end of the input pair
DRAIN_DUMMY = ("xdum", "pmos", "p2", "VIN", "VIN", 3.1, 0.13, 2)

# ---------------------------------------------------------------- input pair
# Each half of the array, from its outer end to the middle. The right half
# takes suffix b and stands in mirror order, so every device pair has its
# centroid at the middle of the array. Each group's source switch stands
# beside it, so the source nodes carry no wire. A floating source node of an
# unused segment takes charge from p1 when both inputs are near 0 V.
def half(side):
    groups = [
        ("swx",  "sx", "VIN",    2.16, [("px",  "p2", "INP", 1.8, 0.34, 2), ("nx",  "p2", "INN", 1.8, 0.34, 2)]),
        ("sw4",  "s4", "trimb4", 2.88, [("pa4", "p1", "INP", 2.4, 0.34, 4), ("na4", "p1", "INN", 2.4, 0.34, 4)]),
        ("sw3",  "s3", "trimb3", 1.44, [("pa3", "p1", "INP", 1.2, 0.34, 2), ("na3", "p1", "INN", 1.2, 0.34, 2)]),
        ("swf",  "sf", "VSS",    1.44, [("pf",  "p2", "INP", 1.2, 0.34, 2), ("nf",  "p2", "INN", 1.2, 0.34, 2)]),
    ]
    devices = []
    for switch, node, gate, width, pair in groups:
        devices.append((f"x{switch}{side}", "pmos", node + side, gate, "tail", width / 2, 0.13, 1))
        for name, drain, input_net, w, l, ng in pair:
            devices.append((f"x{name}{side}", "pmos", drain, input_net, node + side, w / 2, l, ng // 2))
    devices += [
        (f"xswp{side}", "pmos", "sp" + side, "VSS", "tail", 2.4, 0.13, 1),
        (f"xinp{side}", "pmos", "p1", "INP", "sp" + side, 4.0, 0.13, 2),
        (f"xinn{side}", "pmos", "p2", "INN", "sn" + side, 4.0, 0.13, 2),
        (f"xswn{side}", "pmos", "sn" + side, "VSS", "tail", 2.4, 0.13, 1),
    ]
    return devices


HALF_LEFT = half("a")
HALF_RIGHT = half("b")[::-1]
# Single-finger segments stand in the middle, each beside its own switch,
# with the tail next to the ckd riser.
MIDDLE_LEFT = [
    ("xsw2",  "pmos", "s2",    "trimb2", "tail",  0.72,  0.13,  1),
    ("xpa2",  "pmos", "p1",    "INP",    "s2",    0.6,   0.34,  1),
    ("xna2",  "pmos", "p1",    "INN",    "s2",    0.6,   0.34,  1),
    ("xsw0",  "pmos", "s0",    "trimb0", "tail",  0.18,  0.13,  1),
    ("xpa0",  "pmos", "p1",    "INP",    "s0",    0.15,  0.34,  1),
    ("xna0",  "pmos", "p1",    "INN",    "s0",    0.15,  0.34,  1),
]
MIDDLE_RIGHT = [
    ("xtail", "pmos", "tail",  "ckd",    "VIN",   3.6,   0.13,  3),
    ("xna1",  "pmos", "p1",    "INN",    "s1",    0.3,   0.34,  1),
    ("xpa1",  "pmos", "p1",    "INP",    "s1",    0.3,   0.34,  1),
    ("xsw1",  "pmos", "s1",    "trimb1", "tail",  0.36,  0.13,  1),
]
# Shorted dummies at both ends of the array
DUMMY = ("dummy", "pmos", "VIN", "VIN", "VIN", 0.15, 0.34, 1)

# ---------------------------------------------------------------- spacing
CLOSE = 0.3           # device to device
MIDDLE_SLOT = 3.6     # free gap in the middle of both rows for the p1, ckd and p2 risers
RISER_OFFSET = 0.9    # p1 and p2 risers each side of the ckd riser

# ---------------------------------------------------------------- tracks
# x1, x2, p1 and p2 lie nearest the rows and mirror each other about the
# middle of the latch and of the input pair, which stand one above the other.
# Nets named together share a track side by side.
UPPER_A = ["x1 x2", "p1 p2", "", "VSS", "trimb0 ckd1 y2 y1", "trimb2 q", "trimb1 ckd qb",
           "trimb3 sq sqb", "trimb4 FIRE", "VIN"]
LOWER_A = ["ckd", "x1", "x2", "", "ckd1 y2 y1", "q", "qb", "CK",
           "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
# The local source nodes share a track; sn sits beside sp and takes its own
LOCAL = " ".join(device[2] for device in HALF_LEFT + HALF_RIGHT
                 if device[0].startswith("xsw") and not device[2].startswith("sn"))
UPPER_B = ["p1", "", "p2", "", "tail", "", LOCAL, "sna snb s2 s0 s1", "VIN"]
# The held inputs lie behind two static tracks, so that neither couples to
# the p1 and p2 drains more than the other, and ckd lies farthest from them.
LOWER_B = ["VSS", "VIN", "INP", "INN", "trimb4", "trimb3", "trimb2", "trimb1", "trimb0", "ckd"]
# Nets that pass from the lower row to the upper one at the left edge; p1,
# ckd and p2 pass in the middle
RISERS = [("VIN", "up", "up"), ("VSS", "up", "down"),
          ("trimb4", "up", "down"), ("trimb3", "up", "down"), ("trimb2", "up", "down"),
          ("trimb1", "up", "down"), ("trimb0", "up", "down")]
PORTS_A = {"CK": "down", "TRIM4": "down", "TRIM3": "down", "TRIM2": "down", "TRIM1": "down",
           "TRIM0": "down", "FIRE": "up", "VIN": "up", "VSS": "up"}
PORTS_B = {"INP": "down", "INN": "down"}


def place(cell, devices, x, mirror=False):
    """Place devices left to right.

    Devices stand 0.3 um apart, the least that their Metal1 landings allow,
    to keep p1, p2 and the latch nodes short. Ties keep 0.6 um.
    """
    for name, kind, drain, gate, source, w, l, ng in devices:
        x = cell.mos(name, kind, drain, gate, source, w, l, ng, x, mirror) + CLOSE
    return x - CLOSE + GAP


def feeds(cell, nets, x):
    for net in nets:
        x = cell.feed(net, x) + GAP
    return x


def well(cell, tie, devices, x, tie_first=True):
    """An n-well of its own with one tie, then the spacing to the next well."""
    cell.close_well()
    if tie_first:
        x = cell.tap(tie, x, well=True) + GAP
    x = place(cell, devices, x, mirror=not tie_first)
    if not tie_first:
        x = cell.tap(tie, x, well=True) + GAP
    cell.close_well()
    return x - GAP + WELL_GAP


def lower_row(cell, x):
    """Trim decode, clock delay, output and latch core; returns the core middle."""
    x = cell.tap("VSS", x) + GAP
    x = place(cell, TRIM_N, x)
    x = well(cell, "VIN", TRIM_P, x + GROUP_GAP - GAP)
    x = cell.tap("VSS", x - WELL_GAP + GROUP_GAP) + GAP
    x = place(cell, CLOCK_N, x)
    x = feeds(cell, ["ckd1", "ckd"], x)
    x = well(cell, "VIN", CLOCK_P, x + GROUP_GAP - GAP)

    x = cell.tap("VSS", x - WELL_GAP + GROUP_GAP) + GAP
    x = place(cell, OUTPUT_LEFT_N, x)
    x = feeds(cell, ["y2", "q"], x)
    x = well(cell, "VIN", OUTPUT_LEFT_P + [CORE_LEFT_WELL], x + GROUP_GAP - GAP)
    x = well(cell, "p1", [CORE_LEFT_LATCH], x)
    x = cell.tap("VSS", x - WELL_GAP + GROUP_GAP) + GAP
    x = place(cell, CORE_LEFT, x)
    x = feeds(cell, ["x1"], x) - GAP
    middle = x + MIDDLE_SLOT / 2
    x = feeds(cell, ["x2"], x + MIDDLE_SLOT) + GAP
    x = place(cell, CORE_RIGHT, x, mirror=True)
    x = cell.tap("VSS", x) + GROUP_GAP
    x = well(cell, "p2", [CORE_RIGHT_LATCH], x, tie_first=False)
    x = well(cell, "VIN", [CORE_RIGHT_WELL] + OUTPUT_RIGHT_P, x, tie_first=False)
    x = feeds(cell, ["y1", "qb"], x - WELL_GAP + GROUP_GAP)
    x = place(cell, OUTPUT_RIGHT_N, x)
    cell.tap("VSS", x)
    return middle


def upper_row(cell, x):
    """The common-centroid pair with its switches and tail; returns its middle and half width."""
    x = cell.tap("VIN", x, well=True) + GAP
    x = feeds(cell, ["VIN"], x)
    x = cell.tap("VIN", x, well=True) + GAP
    start = x
    x = place(cell, [DRAIN_DUMMY, DUMMY] + HALF_LEFT[:6], x)
    x = cell.tap("VIN", x, well=True) + GAP
    x = place(cell, HALF_LEFT[6:], x)
    x = cell.tap("VIN", x, well=True) + GAP
    x = place(cell, MIDDLE_LEFT, x) - GAP
    middle = x + MIDDLE_SLOT / 2
    x = place(cell, MIDDLE_RIGHT, x + MIDDLE_SLOT, mirror=True)
    x = cell.tap("VIN", x, well=True) + GAP
    x = place(cell, HALF_RIGHT[:-6], x, mirror=True)
    x = cell.tap("VIN", x, well=True) + GAP
    x = place(cell, HALF_RIGHT[-6:] + [DUMMY, DRAIN_DUMMY], x, mirror=True)
    cell.tap("VIN", x, well=True)
    return middle, middle - start


def main(path):
    # A first pass finds the two middles, so the rows can be aligned on them.
    trial = Cell("comparator")
    shift = upper_row(trial, 0.0)[0] - lower_row(trial, 0.0)
    lower_start, upper_start = max(shift, 0.0), max(-shift, 0.0)

    cell = Cell("comparator")
    middle = lower_row(cell, lower_start)
    riser_x = [-1.5 - k * TRACK_PITCH for k in range(len(RISERS))]
    cell.anchors += [(lower, rx, net) for rx, (net, lower, _) in zip(riser_x, RISERS)]
    cell.anchors += [("up", middle - RISER_OFFSET, "p1"), ("up", middle + RISER_OFFSET, "p2")]
    cell.anchors += [("down", middle, "ckd")]
    lower_tracks = cell.route(UPPER_A, LOWER_A, PORTS_A, pins_at_edge=False)

    cell.start_row(cell.channel_top + 0.6 + FIRST_LOWER + (len(LOWER_B) - 1) * TRACK_PITCH + 0.3)
    pair_half = upper_row(cell, upper_start)[1]
    cell.anchors += [(upper, rx, net) for rx, (net, _, upper) in zip(riser_x, RISERS)]
    cell.anchors += [("up", middle - RISER_OFFSET, "p1"), ("up", middle + RISER_OFFSET, "p2")]
    cell.anchors += [("up", middle - pair_half, "p1"), ("up", middle + pair_half, "p1")]
    cell.anchors += [("down", middle, "ckd")]
    upper_tracks = cell.route(UPPER_B, LOWER_B, PORTS_B, pins_at_edge=False)

    for rx, (net, lower, upper) in zip(riser_x, RISERS):
        cell.riser(rx, lower_tracks[(lower, net)], upper_tracks[(upper, net)])
    cell.riser(middle - RISER_OFFSET, lower_tracks[("up", "p1")], upper_tracks[("up", "p1")])
    cell.riser(middle, lower_tracks[("down", "ckd")], upper_tracks[("down", "ckd")])
    cell.riser(middle + RISER_OFFSET, lower_tracks[("up", "p2")], upper_tracks[("up", "p2")])
    cell.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
