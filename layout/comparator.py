# ----------------------------------------------------------------
# comparator.py  layout of the StrongARM comparator
# ----------------------------------------------------------------
import sys

from draw import FIRST_LOWER, GAP, GROUP_GAP, TRACK_PITCH, WELL_GAP, Cell

# ---------------------------------------------------------------- devices
# name     kind    drain    gate     source   w      l      ng
# Latch core, left half from the outer end to the middle; the right half
# mirrors it with the other side's devices.
CORE_LEFT_WELL  = ("xy2p", "pmos", "y2",    "x2",     "VIN",   1.0,   0.13,  1)
CORE_LEFT_LATCH = ("xlp1", "pmos", "x1",    "x2",     "p1",    2.0,   0.13,  1)
CORE_LEFT = [
    ("xy2n",  "nmos", "y2",    "x2",     "VSS",   0.15,  0.5,   1),
    ("xrp1",  "nmos", "p1",    "ckd",    "VSS",   0.3,   0.13,  1),
    ("xrx1",  "nmos", "x1",    "ckd",    "VSS",   0.3,   0.13,  1),
    ("xln1",  "nmos", "x1",    "x2",     "VSS",   1.0,   0.13,  1),
]
CORE_RIGHT = [
    ("xln2",  "nmos", "x2",    "x1",     "VSS",   1.0,   0.13,  1),
    ("xrx2",  "nmos", "x2",    "ckd",    "VSS",   0.3,   0.13,  1),
    ("xrp2",  "nmos", "p2",    "ckd",    "VSS",   0.3,   0.13,  1),
    ("xy1n",  "nmos", "y1",    "x1",     "VSS",   0.15,  0.5,   1),
]
CORE_RIGHT_LATCH = ("xlp2", "pmos", "x2",   "x1",     "p2",    2.0,   0.13,  1)
CORE_RIGHT_WELL  = ("xy1p", "pmos", "y1",   "x1",     "VIN",   1.0,   0.13,  1)
OUTPUT_N = [
    ("xs1n",  "nmos", "q",     "y2",     "sq",    0.6,   0.13,  1),
    ("xs2n",  "nmos", "sq",    "qb",     "VSS",   0.6,   0.13,  1),
    ("xs3n",  "nmos", "qb",    "y1",     "sqb",   0.6,   0.13,  1),
    ("xs4n",  "nmos", "sqb",   "q",      "VSS",   0.6,   0.13,  1),
    ("xon",   "nmos", "FIRE",  "qb",     "VSS",   0.5,   0.13,  1),
    ("xdn",   "nmos", "qd",    "q",      "VSS",   0.5,   0.13,  1),
]
OUTPUT_P = [
    ("xs1p",  "pmos", "q",     "y2",     "VIN",   0.3,   0.13,  1),
    ("xs2p",  "pmos", "q",     "qb",     "VIN",   0.3,   0.13,  1),
    ("xs3p",  "pmos", "qb",    "y1",     "VIN",   0.3,   0.13,  1),
    ("xs4p",  "pmos", "qb",    "q",      "VIN",   0.3,   0.13,  1),
    ("xop",   "pmos", "FIRE",  "qb",     "VIN",   1.0,   0.13,  1),
    ("xdp",   "pmos", "qd",    "q",      "VIN",   1.0,   0.13,  1),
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
    ("xck1n", "nmos", "ckd1",  "CK",     "VSS",   0.15,  0.55,  1),
    ("xck2n", "nmos", "ckd2",  "ckd1",   "VSS",   0.15,  0.55,  1),
    ("xck3n", "nmos", "ckd3",  "ckd2",   "VSS",   0.15,  0.55,  1),
    ("xck4n", "nmos", "ckd",   "ckd3",   "VSS",   0.6,   0.13,  1),
]
CLOCK_P = [
    ("xck1p", "pmos", "ckd1",  "CK",     "VIN",   0.3,   0.55,  1),
    ("xck2p", "pmos", "ckd2",  "ckd1",   "VIN",   0.3,   0.55,  1),
    ("xck3p", "pmos", "ckd3",  "ckd2",   "VIN",   0.3,   0.55,  1),
    ("xck4p", "pmos", "ckd",   "ckd3",   "VIN",   1.2,   0.13,  1),
]
# Source switches, grouped around the tail device so that tail stays short
SWITCHES = [
    ("xsw4",  "pmos", "s4",    "trimb4", "tail",  2.88,  0.13,  16),
    ("xsw2",  "pmos", "s2",    "trimb2", "tail",  0.72,  0.13,  4),
    ("xsw0",  "pmos", "s0",    "trimb0", "tail",  0.18,  0.13,  1),
    ("xswp",  "pmos", "sp",    "VSS",    "tail",  4.8,   0.13,  8),
    ("xtail", "pmos", "tail",  "ckd",    "VIN",   1.4,   0.13,  1),
    ("xswn",  "pmos", "sn",    "VSS",    "tail",  4.8,   0.13,  8),
    ("xswf",  "pmos", "sf",    "VSS",    "tail",  0.72,  0.13,  4),
    ("xswx",  "pmos", "sx",    "VIN",    "tail",  1.98,  0.13,  11),
    ("xsw3",  "pmos", "s3",    "trimb3", "tail",  1.44,  0.13,  8),
    ("xsw1",  "pmos", "s1",    "trimb1", "tail",  0.36,  0.13,  2),
]
# Half of the p2 drain dummy at each end of the input pair
DRAIN_DUMMY = ("xdum", "pmos", "p2", "VIN", "VIN", 2.1, 0.13, 14)

# ---------------------------------------------------------------- input pair
# Half of each input device, from the outer end of the array to its middle.
# The right half of the array repeats this list in mirror order, so every
# device has its centroid at the middle of the array. Devices with an odd
# finger count leave one finger each to the middle group.
HALF = [
    ("xpa1",  "pmos", "p1",    "INP",    "s1",    0.15,  0.34,  1),
    ("xna1",  "pmos", "p1",    "INN",    "s1",    0.15,  0.34,  1),
    ("xpa2",  "pmos", "p1",    "INP",    "s2",    0.3,   0.34,  2),
    ("xna2",  "pmos", "p1",    "INN",    "s2",    0.3,   0.34,  2),
    ("xpa3",  "pmos", "p1",    "INP",    "s3",    0.6,   0.34,  4),
    ("xna3",  "pmos", "p1",    "INN",    "s3",    0.6,   0.34,  4),
    ("xpa4",  "pmos", "p1",    "INP",    "s4",    1.2,   0.34,  8),
    ("xna4",  "pmos", "p1",    "INN",    "s4",    1.2,   0.34,  8),
    ("xpx",   "pmos", "p2",    "INP",    "sx",    0.75,  0.34,  5),
    ("xnx",   "pmos", "p2",    "INN",    "sx",    0.75,  0.34,  5),
    ("xpf",   "pmos", "p2",    "INP",    "sf",    0.3,   0.34,  2),
    ("xnf",   "pmos", "p2",    "INN",    "sf",    0.3,   0.34,  2),
    ("xinp",  "pmos", "p1",    "INP",    "sp",    4.0,   0.13,  4),
    ("xinn",  "pmos", "p2",    "INN",    "sn",    4.0,   0.13,  4),
]
MIDDLE_LEFT = [
    ("xpa0",  "pmos", "p1",    "INP",    "s0",    0.15,  0.34,  1),
    ("xnx",   "pmos", "p2",    "INN",    "sx",    0.15,  0.34,  1),
]
MIDDLE_RIGHT = [
    ("xpx",   "pmos", "p2",    "INP",    "sx",    0.15,  0.34,  1),
    ("xna0",  "pmos", "p1",    "INN",    "s0",    0.15,  0.34,  1),
]
# Shorted dummies at both ends of the array
DUMMY = ("dummy", "pmos", "VIN", "VIN", "VIN", 0.15, 0.34, 1)

# ---------------------------------------------------------------- spacing
TIE_SPACING = 8.0     # um from a tie to the next device, well inside the 20 um latch-up rule
CLOSE = 0.3           # device to device
MIDDLE_SLOT = 2.0     # free gap in the middle of the pair for the p1 and p2 risers

# ---------------------------------------------------------------- tracks
# x1, x2, p1 and p2 lie nearest the rows and mirror each other about the
# middle of the latch and of the input pair, which stand one above the other.
# Nets named together share a track side by side.
UPPER_A = ["x1 x2", "p1 p2", "", "VSS", "y1 ckd1", "y2 ckd2", "q ckd3", "qb ckd", "sq",
           "sqb", "qd", "FIRE", "trimb4", "trimb3", "trimb2", "trimb1", "trimb0", "VIN"]
LOWER_A = ["ckd", "x1", "x2", "", "y1 ckd1", "y2 ckd2", "q ckd3", "qb", "CK",
           "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
UPPER_B = ["p1", "p2", "", "tail", "", "sp", "", "sn", "", "sf", "sx", "s4", "s3", "s2", "s1", "s0",
           "VIN"]
LOWER_B = ["INP", "INN", "", "VIN", "VSS", "ckd", "trimb4", "trimb3", "trimb2", "trimb1",
           "trimb0"]
# Nets that pass from the lower row to the upper one at the left edge; p1
# and p2 pass in the middle of the pair
RISERS = [("VIN", "up", "up"), ("VSS", "up", "down"), ("ckd", "down", "down"),
          ("trimb4", "up", "down"), ("trimb3", "up", "down"), ("trimb2", "up", "down"),
          ("trimb1", "up", "down"), ("trimb0", "up", "down")]
PORTS_A = {"CK": "down", "TRIM4": "down", "TRIM3": "down", "TRIM2": "down", "TRIM1": "down",
           "TRIM0": "down", "FIRE": "up", "VIN": "up", "VSS": "up"}
PORTS_B = {"INP": "down", "INN": "down"}


def place(cell, devices, x, tie=None, mirror=False):
    """Place devices left to right, with a tie whenever the last is 8 um back.

    Devices stand 0.3 um apart, the least that their Metal1 landings allow,
    to keep p1, p2 and the latch nodes short. Ties keep 0.6 um.
    """
    for name, kind, drain, gate, source, w, l, ng in devices:
        if tie and x - cell.last_tap > TIE_SPACING:
            x = cell.tap(tie, x + GAP - CLOSE, well=(tie == "VIN")) + GAP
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
    """Clock delay, trim decode, output and latch core; returns the core middle."""
    x = cell.tap("VSS", x) + GAP
    x = place(cell, CLOCK_N, x)
    x = feeds(cell, ["ckd1", "ckd2", "ckd3", "ckd"], x)
    x = well(cell, "VIN", CLOCK_P, x + GROUP_GAP - GAP)
    x = cell.tap("VSS", x - WELL_GAP + GROUP_GAP) + GAP
    x = place(cell, TRIM_N, x)
    x = well(cell, "VIN", TRIM_P, x + GROUP_GAP - GAP)

    x = cell.tap("VSS", x - WELL_GAP + GROUP_GAP) + GAP
    x = place(cell, OUTPUT_N, x, tie="VSS")
    x = feeds(cell, ["y1", "y2", "q", "qb"], x)
    x = well(cell, "VIN", OUTPUT_P, x + GROUP_GAP - GAP)

    x = well(cell, "VIN", [CORE_LEFT_WELL], x)
    x = well(cell, "p1", [CORE_LEFT_LATCH], x)
    x = cell.tap("VSS", x - WELL_GAP + GROUP_GAP) + GAP
    x = place(cell, CORE_LEFT, x)
    x = feeds(cell, ["x1"], x) - GAP
    middle = x + MIDDLE_SLOT / 2
    x = feeds(cell, ["x2"], x + MIDDLE_SLOT) + GAP
    x = place(cell, CORE_RIGHT, x, mirror=True)
    x = cell.tap("VSS", x) + GROUP_GAP
    x = well(cell, "p2", [CORE_RIGHT_LATCH], x, tie_first=False)
    well(cell, "VIN", [CORE_RIGHT_WELL], x, tie_first=False)
    return middle


def upper_row(cell, x):
    """Tail, switches and the common-centroid pair; returns its middle and half width."""
    x = cell.tap("VIN", x, well=True) + GAP
    x = feeds(cell, ["VIN"], x)
    x = cell.tap("VIN", x, well=True) + GAP
    x = place(cell, SWITCHES, x, tie="VIN")
    x = cell.tap("VIN", x, well=True) + GAP
    start = x
    x = place(cell, [DRAIN_DUMMY, DUMMY] + HALF[:4], x)
    x = cell.tap("VIN", x, well=True) + GAP
    x = place(cell, HALF[4:8], x)
    x = cell.tap("VIN", x, well=True) + GAP
    x = place(cell, HALF[8:10], x)
    x = cell.tap("VIN", x, well=True) + GAP
    x = place(cell, HALF[10:] + MIDDLE_LEFT, x) - GAP
    middle = x + MIDDLE_SLOT / 2
    x = place(cell, MIDDLE_RIGHT + HALF[:9:-1], x + MIDDLE_SLOT, mirror=True)
    x = cell.tap("VIN", x, well=True) + GAP
    x = place(cell, HALF[9:7:-1], x, mirror=True)
    x = cell.tap("VIN", x, well=True) + GAP
    x = place(cell, HALF[7:3:-1], x, mirror=True)
    x = cell.tap("VIN", x, well=True) + GAP
    x = place(cell, HALF[3::-1] + [DUMMY, DRAIN_DUMMY], x, mirror=True)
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
    cell.anchors += [("up", middle - 0.3, "p1"), ("up", middle + 0.3, "p2")]
    lower_tracks = cell.route(UPPER_A, LOWER_A, PORTS_A)

    cell.start_row(cell.channel_top + 0.6 + FIRST_LOWER + (len(LOWER_B) - 1) * TRACK_PITCH + 0.3)
    pair_half = upper_row(cell, upper_start)[1]
    cell.anchors += [(upper, rx, net) for rx, (net, _, upper) in zip(riser_x, RISERS)]
    cell.anchors += [("up", middle - 0.3, "p1"), ("up", middle + 0.3, "p2")]
    cell.anchors += [("up", middle - pair_half, "p1"), ("up", middle + pair_half, "p1")]
    upper_tracks = cell.route(UPPER_B, LOWER_B, PORTS_B)

    for rx, (net, lower, upper) in zip(riser_x, RISERS):
        cell.riser(rx, lower_tracks[(lower, net)], upper_tracks[(upper, net)])
    cell.riser(middle - 0.3, lower_tracks[("up", "p1")], upper_tracks[("up", "p1")])
    cell.riser(middle + 0.3, lower_tracks[("up", "p2")], upper_tracks[("up", "p2")])
    cell.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
