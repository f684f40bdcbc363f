# ----------------------------------------------------------------
# test_mux.py  layout of the test multiplexer
# ----------------------------------------------------------------
import sys

from draw import GAP, GROUP_GAP, Cell

# ---------------------------------------------------------------- devices
# name     kind    drain          gate           source       w      l      ng
NMOS = [
    ("xitn",   "nmos",  "trim_b",       "TRIMSEL",     "VSS",       0.3,   0.13,  1),
    ("xion",   "nmos",  "obs_b",        "OBSSEL",      "VSS",       0.3,   0.13,  1),
    ("xnvn",   "nmos",  "VOUT",         "trim_b",      "IN_NOW",    2.0,   0.13,  1),
    ("xnpn",   "nmos",  "PAD_NOW",      "TRIMSEL",     "IN_NOW",    2.0,   0.13,  1),
    ("xpvn",   "nmos",  "VOUT",         "trim_b",      "IN_PAST",   2.0,   0.13,  1),
    ("xppn",   "nmos",  "PAD_PAST",     "TRIMSEL",     "IN_PAST",   2.0,   0.13,  1),
    ("xbr",    "nmos",  "obs_bias",     "OBSSEL",      "VSS",       0.15,  12.0,  1),
    ("xnmd",   "nmos",  "mirror_now",   "mirror_now",  "VSS",       0.3,   4.0,   1),
    ("xnmo",   "nmos",  "drive_now",    "mirror_now",  "VSS",       0.3,   4.0,   1),
    ("xnsn",   "nmos",  "drive_now",    "OBSSEL",      "PAD_NOW",   1.0,   0.13,  1),
    ("xpmd",   "nmos",  "mirror_past",  "mirror_past", "VSS",       0.3,   4.0,   1),
    ("xpmo",   "nmos",  "drive_past",   "mirror_past", "VSS",       0.3,   4.0,   1),
    ("xpsn",   "nmos",  "drive_past",   "OBSSEL",      "PAD_PAST",  1.0,   0.13,  1),
]
PMOS = [
    ("xitp",   "pmos",  "trim_b",       "TRIMSEL",     "VIN",       0.6,   0.13,  1),
    ("xiop",   "pmos",  "obs_b",        "OBSSEL",      "VIN",       0.6,   0.13,  1),
    ("xnvp",   "pmos",  "VOUT",         "TRIMSEL",     "IN_NOW",    4.0,   0.13,  2),
    ("xnpp",   "pmos",  "PAD_NOW",      "trim_b",      "IN_NOW",    4.0,   0.13,  2),
    ("xpvp",   "pmos",  "VOUT",         "TRIMSEL",     "IN_PAST",   4.0,   0.13,  2),
    ("xppp",   "pmos",  "PAD_PAST",     "trim_b",      "IN_PAST",   4.0,   0.13,  2),
    ("xbo",    "pmos",  "obs_bias",     "OBSSEL",      "VIN",       0.3,   0.13,  1),
    ("xbd",    "pmos",  "obs_bias",     "obs_bias",    "VIN",       1.0,   1.0,   1),
    ("xntl",   "pmos",  "tail_now",     "obs_bias",    "VIN",       2.0,   1.0,   2),
    ("xnin",   "pmos",  "mirror_now",   "HELD_NOW",    "tail_now",  4.0,   1.0,   2),
    ("xnfb",   "pmos",  "drive_now",    "PAD_NOW",     "tail_now",  4.0,   1.0,   2),
    ("xnsp",   "pmos",  "drive_now",    "obs_b",       "PAD_NOW",   2.0,   0.13,  1),
    ("xptl",   "pmos",  "tail_past",    "obs_bias",    "VIN",       2.0,   1.0,   2),
    ("xpin",   "pmos",  "mirror_past",  "HELD_PAST",   "tail_past", 4.0,   1.0,   2),
    ("xpfb",   "pmos",  "drive_past",   "PAD_PAST",    "tail_past", 4.0,   1.0,   2),
    ("xpsp",   "pmos",  "drive_past",   "obs_b",       "PAD_PAST",  2.0,   0.13,  1),
]
# A tie within 20 um of every active area, by the latch-up rules
TAP_REACH = 12.0

FEEDS = ["trim_b", "obs_b", "obs_bias", "mirror_now", "mirror_past", "PAD_NOW", "PAD_PAST"]

# ---------------------------------------------------------------- tracks
# Drain and source nets run above the row, gate nets below it. The held
# nodes are gates only and take the lowest tracks, away from the pads.
UPPER = ["VIN", "trim_b", "obs_b", "IN_NOW", "VOUT", "PAD_NOW", "IN_PAST", "PAD_PAST",
         "obs_bias", "tail_now", "tail_past", "mirror_now", "mirror_past",
         "drive_now", "drive_past", "VSS"]
LOWER = ["trim_b", "TRIMSEL", "obs_b", "OBSSEL", "PAD_NOW", "PAD_PAST", "obs_bias",
         "mirror_now", "mirror_past", "HELD_NOW", "HELD_PAST"]
PORTS = {"VOUT": "up", "PAD_NOW": "up", "PAD_PAST": "up", "IN_NOW": "up", "IN_PAST": "up",
         "HELD_NOW": "down", "HELD_PAST": "down", "TRIMSEL": "down", "OBSSEL": "down",
         "VIN": "up", "VSS": "up"}


def main(path):
    cell = Cell("test_mux")

    # NMOS group
    x = cell.tap("VSS", 0.0) + GAP
    for name, kind, drain, gate, source, w, l, ng in NMOS:
        if x - cell.last_tap > TAP_REACH:
            x = cell.tap("VSS", x) + GAP
        x = cell.mos(name, kind, drain, gate, source, w, l, ng, x) + GAP
    for net in FEEDS:
        x = cell.feed(net, x) + GAP
    x += GROUP_GAP - GAP

    # PMOS group
    x = cell.tap("VIN", x, well=True) + GAP
    for name, kind, drain, gate, source, w, l, ng in PMOS:
        if x - cell.last_tap > TAP_REACH:
            x = cell.tap("VIN", x, well=True) + GAP
        x = cell.mos(name, kind, drain, gate, source, w, l, ng, x) + GAP
    x = cell.tap("VIN", x, well=True)

    cell.route(UPPER, LOWER, PORTS)
    cell.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
