# layout: input array in two rows leaves the comparator energy unchanged

The input array was redrawn in two rows that face each other across one channel, so that the p1, p2 and tail tracks are half as long. The lower row held the main pair, segments 0 to 2 and the tail, and the upper row, drawn upside down, held segments x, 4, 3 and f with the dummies and the p2 drain dummy, every half at equal distances from the middle. Both rows landed their drains and sources on the same Metal2 tracks, the upper row through Via1 and Via2 stacks below its edge and Metal3 columns, clear of the Metal1 stubs from the lower row. The cell passed DRC and LVS (`signoff run` of the comparator configuration) at 3163 um2.

The table compares the present cell with four orders of the shared channel. The energy is taken from the comparator's own supply in a transient of the extracted cell at ff_hot, with both inputs at 0.477 VIN and a 20 MHz clock through an sg13g2_buf_1 (plain ngspice, 20 cycles). The decision time is that of benches/cmp_decision.sp.

| Drawing                                          | p1 (fF) | p2 (fF) | tail (fF) | All wire (fF) | Energy (pJ) | cmp_decision ss_cold (ns) |
|--------------------------------------------------|---------|---------|-----------|---------------|-------------|---------------------------|
| One row (present cell)                           | 22.3    | 25.1    | 26.3      | 301.9         | 0.290       | 3.75                      |
| Two rows, p1 and p2 beside the pair row          | 23.9    | 26.0    | 23.9      | 296.7         | 0.287       | 3.78                      |
| The same without the spare track before tail     | 23.7    | 29.2    | 26.4      | 297.6         | 0.285       | 3.87                      |
| Two rows, spare tracks beside p2                 | 22.2    | 24.3    | 25.5      | 300.4         | 0.289       | 3.81                      |
| Two rows, p1 and p2 beside the upper row         | 26.8    | 25.6    | 25.5      | 295.5         | 0.292       |                           |

The tracks got shorter, but the stubs of the far row crossed the whole channel, and much of the wire on p1 and p2 lies in the source and drain straps of the fingers, which couple the source node of each segment to p1 or p2 by 0.7 to 1.2 fF in every drawing. No form saved more than 2 % of the energy, and every form whose decision was measured decided later at ss_cold, so none was taken.

The wire of one group of nodes at a time was then removed from the present extraction in the same transient. The table gives what each group costs.

| Wire removed                  | Wire (fF)   | Energy (pJ) | Saved (pJ) |
|-------------------------------|-------------|-------------|------------|
| none                          |             | 0.290       |            |
| ckd                           | 11.4        | 0.253       | 0.037      |
| p1 and p2                     | 22.3, 25.1  | 0.261       | 0.030      |
| x1 and x2                     | 7.9, 7.8    | 0.265       | 0.025      |
| ckd1                          | 6.1         | 0.271       | 0.019      |
| y1 and y2                     | 8.3, 8.4    | 0.278       | 0.012      |
| tail and the source nodes     | 26.3 on tail| 0.280       | 0.010      |
| q, qb, sq, sqb and FIRE       |             | 0.287       | 0.004      |
| all                           | 301.9       | 0.173       | 0.117      |

ckd and ckd1 cost nearly twice C VIN^2 for each femtofarad, since their slow edges also drive current through the clock stages and through the tail and reset devices, while p1 and p2 cost about a third of C VIN^2, as they rise together with each other and with the tail. The clock wire is part of the delay that holds the evaluation until the sampler plates are grounded again. The falling ckd edge comes 164 ps after CK at ff_hot on the extraction and 74 ps on the schematic, with 35 to 52 ps of margin over the corners. With the wire of ckd1 scaled by 0.3 in the netlist it came after 108 ps, and with that of ckd scaled by 0.6 after 145 ps. Both scalings together, with the first clock stage at 0.3 um (PMOS) and 0.25 um (NMOS) length, gave 179 ps and 0.268 pJ. A shorter clock route with a longer first stage is therefore the lever on this energy, and it needs the sampler margin checked again at every corner. The one-row array stays.
