# switch_matrix: bottom-plate sharing switch that shorted VOUT to VSS

To recover part of the plate energy, a scratch copy of the matrix connected B1 and B2 through two pairs of series NMOS (8 um each) during the dead time, one pair enabled by OFFA and the inverted PB, the other by OFFB and the inverted PA. In the supply split of the rout deck (tt, no load, ten periods, plain ngspice) the energy per period rose from 3.02 to 3.95 pJ, 1.28 pJ of it through the switches. When PB falls, PBN rises while OFFA is still high from phase B, so the first pair conducted while XNS1 and XNB2 were still on, and VOUT was shorted to VSS through XNB2, the pair and XNS1 until those gates came down.

A single stack of four NMOS (10 um each), enabled by OFFA, OFFB and both inverted phases, conducts only while every switch reads off and neither phase is requested. It cut the energy through the switches from 0.32 to 0.14 pJ, but the window between OFFA rising and the next phase is only about 0.2 ns at tt, and the total rose to 3.12 pJ because the command, phase, sense and full-swing groups rose by about 0.3 pJ. The matrix has no bottom-plate sharing.
