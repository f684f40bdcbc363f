# comparator: built-in offset lost to drain capacitance

In a first quick run of the comparator alone at tt, with ideal input sources and code 10000, FIRE switched at about 6 mV instead of the 15 mV expected from a 1.5 width ratio. The drain capacitance of each input side grows with its width, so the wider INP side carried more current into more capacitance and both drain nodes rose at nearly the same rate. A dummy PMOS, held off, now loads the INN drain node with the difference in drain width. The same run then gave 19 mV, and the ratio was reduced to suit.
