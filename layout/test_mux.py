# ----------------------------------------------------------------
# test_mux.py  layout of the test multiplexer
# ----------------------------------------------------------------
import sys

from draw import GAP, GROUP_GAP, Cell

# ---------------------------------------------------------------- devices
# name     kind    drain        gate       source       w      l      ng
NMOS = [
    ("xitn",   "nmos",  "trim_b",     "TRIMSEL",  "VSS",       0.3,   0.13,  1),
    ("xion",   "nmos",  "obs_b",      "OBSSEL",   "VSS",       0.3,   0.13,  1),
    ("xnvn",   "nmos",  "VOUT",       "trim_b",   "IN_NOW",    2.0,   0.13,  1),
    ("xnpn",   "nmos",  "PAD_NOW",    "TRIMSEL",  "IN_NOW",    2.0,   0.13,  1),
    ("xpvn",   "nmos",  "VOUT",       "trim_b",   "IN_PAST",   2.0,   0.13,  1),
    ("xppn",   "nmos",  "PAD_PAST",   "TRIMSEL",  "IN_PAST",   2.0,   0.13,  1),
    ("xhnn1",  "nmos",  "HELD_NOW",   "OBSSEL",   "mid_now",   0.3,   0.5,   1),
    ("xhnn2",  "nmos",  "mid_now",    "OBSSEL",   "PAD_NOW",   0.3,   0.13,  1),
    ("xhnsn",  "nmos",  "mid_now",    "obs_b",    "VOUT",      0.3,   0.13,  1),
    ("xhpn1",  "nmos",  "HELD_PAST",  "OBSSEL",   "mid_past",  0.3,   0.5,   1),
    ("xhpn2",  "nmos",  "mid_past",   "OBSSEL",   "PAD_PAST",  0.3,   0.13,  1),
    ("xhpsn",  "nmos",  "mid_past",   "obs_b",    "VOUT",      0.3,   0.13,  1),
]
PMOS = [
    ("xitp",   "pmos",  "trim_b",     "TRIMSEL",  "VIN",       0.6,   0.13,  1),
    ("xiop",   "pmos",  "obs_b",      "OBSSEL",   "VIN",       0.6,   0.13,  1),
    ("xnvp",   "pmos",  "VOUT",       "TRIMSEL",  "IN_NOW",    4.0,   0.13,  2),
    ("xnpp",   "pmos",  "PAD_NOW",    "trim_b",   "IN_NOW",    4.0,   0.13,  2),
    ("xpvp",   "pmos",  "VOUT",       "TRIMSEL",  "IN_PAST",   4.0,   0.13,  2),
    ("xppp",   "pmos",  "PAD_PAST",   "trim_b",   "IN_PAST",   4.0,   0.13,  2),
    ("xhnp1",  "pmos",  "HELD_NOW",   "obs_b",    "mid_now",   0.6,   0.5,   1),
    ("xhnp2",  "pmos",  "mid_now",    "obs_b",    "PAD_NOW",   0.6,   0.13,  1),
    ("xhnsp",  "pmos",  "mid_now",    "OBSSEL",   "VOUT",      0.6,   0.13,  1),
    ("xhpp1",  "pmos",  "HELD_PAST",  "obs_b",    "mid_past",  0.6,   0.5,   1),
    ("xhpp2",  "pmos",  "mid_past",   "obs_b",    "PAD_PAST",  0.6,   0.13,  1),
    ("xhpsp",  "pmos",  "mid_past",   "OBSSEL",   "VOUT",      0.6,   0.13,  1),
]

# ---------------------------------------------------------------- tracks
# Drain and source nets run above the row, gate nets below it.
# The held nodes sit between VSS tracks, away from the supply and the pads.
UPPER = ["VIN", "trim_b", "obs_b", "IN_NOW", "VOUT", "PAD_NOW", "IN_PAST", "PAD_PAST",
         "mid_now", "mid_past", "VSS", "HELD_NOW", "HELD_PAST"]
LOWER = ["trim_b", "TRIMSEL", "obs_b", "OBSSEL"]
PORTS = {"VOUT": "up", "PAD_NOW": "up", "PAD_PAST": "up", "IN_NOW": "up", "IN_PAST": "up",
         "HELD_NOW": "up", "HELD_PAST": "up", "TRIMSEL": "down", "OBSSEL": "down",
         "VIN": "up", "VSS": "up"}


def main(path):
    cell = Cell("test_mux")

    # NMOS group
    x = cell.tap("VSS", 0.0) + GAP
    for name, kind, drain, gate, source, w, l, ng in NMOS:
        x = cell.mos(name, kind, drain, gate, source, w, l, ng, x) + GAP
    x = cell.feed("trim_b", x) + GAP
    x = cell.feed("obs_b", x) + GROUP_GAP

    # PMOS group
    x = cell.tap("VIN", x, well=True) + GAP
    for name, kind, drain, gate, source, w, l, ng in PMOS:
        x = cell.mos(name, kind, drain, gate, source, w, l, ng, x) + GAP

    cell.route(UPPER, LOWER, PORTS)
    cell.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
