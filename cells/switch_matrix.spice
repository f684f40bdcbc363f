* ----------------------------------------------------------------
* switch_matrix.spice  2:1 series-parallel stage and gate drivers
* ----------------------------------------------------------------
.subckt switch_matrix VIN VOUT VSS PA PB OFFA OFFB

* ---------------------------------------------------------------- fly capacitors
* C1 (T1 top, B1 bottom) and C2 (T2, B2), 4 x 25 pF each
XC1A   T1    B1    cap_cmim w=129.1u l=129.1u
XC1B   T1    B1    cap_cmim w=129.1u l=129.1u
XC1C   T1    B1    cap_cmim w=129.1u l=129.1u
XC1D   T1    B1    cap_cmim w=129.1u l=129.1u
XC2A   T2    B2    cap_cmim w=129.1u l=129.1u
XC2B   T2    B2    cap_cmim w=129.1u l=129.1u
XC2C   T2    B2    cap_cmim w=129.1u l=129.1u
XC2D   T2    B2    cap_cmim w=129.1u l=129.1u

* bottom plates, 7 aF/um2 x 16667 um2 each
XBP1A  B1    VSS   cparasitic c=116.7f
XBP1B  B1    VSS   cparasitic c=116.7f
XBP1C  B1    VSS   cparasitic c=116.7f
XBP1D  B1    VSS   cparasitic c=116.7f
XBP2A  B2    VSS   cparasitic c=116.7f
XBP2B  B2    VSS   cparasitic c=116.7f
XBP2C  B2    VSS   cparasitic c=116.7f
XBP2D  B2    VSS   cparasitic c=116.7f

* ---------------------------------------------------------------- output capacitor
* 12 x 25 pF, bottom plate on VSS
XCO01  VOUT  VSS   cap_cmim w=129.1u l=129.1u
XCO02  VOUT  VSS   cap_cmim w=129.1u l=129.1u
XCO03  VOUT  VSS   cap_cmim w=129.1u l=129.1u
XCO04  VOUT  VSS   cap_cmim w=129.1u l=129.1u
XCO05  VOUT  VSS   cap_cmim w=129.1u l=129.1u
XCO06  VOUT  VSS   cap_cmim w=129.1u l=129.1u
XCO07  VOUT  VSS   cap_cmim w=129.1u l=129.1u
XCO08  VOUT  VSS   cap_cmim w=129.1u l=129.1u
XCO09  VOUT  VSS   cap_cmim w=129.1u l=129.1u
XCO10  VOUT  VSS   cap_cmim w=129.1u l=129.1u
XCO11  VOUT  VSS   cap_cmim w=129.1u l=129.1u
XCO12  VOUT  VSS   cap_cmim w=129.1u l=129.1u

* ---------------------------------------------------------------- switches
* C1 is series (VIN-T1, B1-VOUT) in phase A and parallel (T1-VOUT, B1-VSS)
* in phase B. C2 is the mirror image. Widths are set by Ron at ss_cold.
* The bottom-to-VOUT switch is an NMOS with a full-swing gate. It has the
* Ron x energy of a half-drive PMOS, a third of its width on the plate, and
* it conducts from VOUT = 0, so it also carries start-up.
* Ron at ss_cold: XPI 28, XNO 42, XNB 63, XNS 16 Ohm
XPI1   T1    GPI1  VIN  VIN  sg13_lv_pmos w=96u    l=0.13u ng=24
XNO1   T1    GNO1  VOUT VSS  sg13_lv_nmos w=480u   l=0.13u ng=96
XNB1   B1    GNB1  VOUT VSS  sg13_lv_nmos w=320u   l=0.13u ng=64
XNS1   B1    GNS1  VSS  VSS  sg13_lv_nmos w=48u    l=0.13u ng=12

XPI2   T2    GPI2  VIN  VIN  sg13_lv_pmos w=96u    l=0.13u ng=24
XNO2   T2    GNO2  VOUT VSS  sg13_lv_nmos w=480u   l=0.13u ng=96
XNB2   B2    GNB2  VOUT VSS  sg13_lv_nmos w=320u   l=0.13u ng=64
XNS2   B2    GNS2  VSS  VSS  sg13_lv_nmos w=48u    l=0.13u ng=12

* ---------------------------------------------------------------- C1 drivers
* Stage ratios of 4 to 10 keep the PA and PB loads light. The edges stay
* near 1 ns, short against the 25 ns half period.
* GPI1 = not PA
XNA11  A11   PA    VSS  VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1
XPA11  A11   PA    VIN  VIN  sg13_lv_pmos w=1u     l=0.13u ng=1
XNA12  A12   A11   VSS  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XPA12  A12   A11   VIN  VIN  sg13_lv_pmos w=4u     l=0.13u ng=1
XNA13  GPI1  A12   VSS  VSS  sg13_lv_nmos w=10u    l=0.13u ng=2
XPA13  GPI1  A12   VIN  VIN  sg13_lv_pmos w=20u    l=0.13u ng=5

* GNB1 = PA
XNK11  K11   PA    VSS  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XPK11  K11   PA    VIN  VIN  sg13_lv_pmos w=4u     l=0.13u ng=1
XNK12  GNB1  K11   VSS  VSS  sg13_lv_nmos w=12u    l=0.13u ng=3
XPK12  GNB1  K11   VIN  VIN  sg13_lv_pmos w=24u    l=0.13u ng=6

* GNO1 = PB, between VOUT and VIN. Both output PMOS have full-swing
* gates, so the pull-down to VOUT keeps at least VOUT of drive.
XNU11  U11   PB    VSS  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XPU11  U11   PB    VIN  VIN  sg13_lv_pmos w=4u     l=0.13u ng=1
XNU12  U12   U11   VSS  VSS  sg13_lv_nmos w=3u     l=0.13u ng=1
XPU12  U12   U11   VIN  VIN  sg13_lv_pmos w=6u     l=0.13u ng=2
XPU13  GNO1  U11   VIN  VIN  sg13_lv_pmos w=16u    l=0.13u ng=4
XPU14  VOUT  U12   GNO1 VIN  sg13_lv_pmos w=32u    l=0.13u ng=8
XNU14  GNO1  U11   VOUT VSS  sg13_lv_nmos w=12u    l=0.13u ng=3

* GNS1 = PB
XNN11  N11   PB    VSS  VSS  sg13_lv_nmos w=1u     l=0.13u ng=1
XPN11  N11   PB    VIN  VIN  sg13_lv_pmos w=2u     l=0.13u ng=1
XNN12  GNS1  N11   VSS  VSS  sg13_lv_nmos w=6u     l=0.13u ng=2
XPN12  GNS1  N11   VIN  VIN  sg13_lv_pmos w=12u    l=0.13u ng=3

* ---------------------------------------------------------------- C2 drivers
* GPI2 = not PB
XNA21  A21   PB    VSS  VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1
XPA21  A21   PB    VIN  VIN  sg13_lv_pmos w=1u     l=0.13u ng=1
XNA22  A22   A21   VSS  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XPA22  A22   A21   VIN  VIN  sg13_lv_pmos w=4u     l=0.13u ng=1
XNA23  GPI2  A22   VSS  VSS  sg13_lv_nmos w=10u    l=0.13u ng=2
XPA23  GPI2  A22   VIN  VIN  sg13_lv_pmos w=20u    l=0.13u ng=5

* GNB2 = PB
XNK21  K21   PB    VSS  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XPK21  K21   PB    VIN  VIN  sg13_lv_pmos w=4u     l=0.13u ng=1
XNK22  GNB2  K21   VSS  VSS  sg13_lv_nmos w=12u    l=0.13u ng=3
XPK22  GNB2  K21   VIN  VIN  sg13_lv_pmos w=24u    l=0.13u ng=6

* GNO2 = PA, between VOUT and VIN. Both output PMOS have full-swing
* gates, so the pull-down to VOUT keeps at least VOUT of drive.
XNU21  U21   PA    VSS  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XPU21  U21   PA    VIN  VIN  sg13_lv_pmos w=4u     l=0.13u ng=1
XNU22  U22   U21   VSS  VSS  sg13_lv_nmos w=3u     l=0.13u ng=1
XPU22  U22   U21   VIN  VIN  sg13_lv_pmos w=6u     l=0.13u ng=2
XPU23  GNO2  U21   VIN  VIN  sg13_lv_pmos w=16u    l=0.13u ng=4
XPU24  VOUT  U22   GNO2 VIN  sg13_lv_pmos w=32u    l=0.13u ng=8
XNU24  GNO2  U21   VOUT VSS  sg13_lv_nmos w=12u    l=0.13u ng=3

* GNS2 = PA
XNN21  N21   PA    VSS  VSS  sg13_lv_nmos w=1u     l=0.13u ng=1
XPN21  N21   PA    VIN  VIN  sg13_lv_pmos w=2u     l=0.13u ng=1
XNN22  GNS2  N21   VSS  VSS  sg13_lv_nmos w=6u     l=0.13u ng=2
XPN22  GNS2  N21   VIN  VIN  sg13_lv_pmos w=12u    l=0.13u ng=3

* ---------------------------------------------------------------- gate sensing
* The top NMOS gate is read by a PMOS with its source and well on the gate
* and its gate on VOUT, so ONn follows the gate while the gate is more than
* one threshold above VOUT, at any VOUT. The long NMOS pull-down, enabled by
* the off command Un1, wins only once that PMOS has nearly stopped.
XPUS1  ON1   VOUT  GNO1 GNO1 sg13_lv_pmos w=2u     l=0.13u ng=1
XNUS1  ON1   U11   VSS  VSS  sg13_lv_nmos w=0.3u   l=2u    ng=1
XPUA1  OU1   ON1   VIN  VIN  sg13_lv_pmos w=0.3u   l=0.13u ng=1
XNUA1  OU1   ON1   VSS  VSS  sg13_lv_nmos w=0.15u  l=0.13u ng=1
XPUS2  ON2   VOUT  GNO2 GNO2 sg13_lv_pmos w=2u     l=0.13u ng=1
XNUS2  ON2   U21   VSS  VSS  sg13_lv_nmos w=0.3u   l=2u    ng=1
XPUA2  OU2   ON2   VIN  VIN  sg13_lv_pmos w=0.3u   l=0.13u ng=1
XNUA2  OU2   ON2   VSS  VSS  sg13_lv_nmos w=0.15u  l=0.13u ng=1

* OFFA = all of XPI1, XNB1, XNO2, XNS2 off
* The 2 um NMOS on the full-swing gates hold OFFA low until those gates are
* closer to VSS, which keeps the dead time above 0.3 ns at ff_hot start-up.
XNQA1  QA    GPI1  QA1  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XNQA2  QA1   OU2   VSS  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XPQA1  QA    GPI1  VIN  VIN  sg13_lv_pmos w=1u     l=0.13u ng=1
XPQA2  QA    OU2   VIN  VIN  sg13_lv_pmos w=1u     l=0.13u ng=1
XNRA1  OFFA  QA    VSS  VSS  sg13_lv_nmos w=1u     l=0.13u ng=1
XNRA2  OFFA  GNB1  VSS  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XNRA3  OFFA  GNS2  VSS  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XPRA1  OFFA  QA    RA1  VIN  sg13_lv_pmos w=6u     l=0.13u ng=2
XPRA2  RA1   GNB1  RA2  VIN  sg13_lv_pmos w=6u     l=0.13u ng=2
XPRA3  RA2   GNS2  VIN  VIN  sg13_lv_pmos w=6u     l=0.13u ng=2

* OFFB = all of XPI2, XNB2, XNO1, XNS1 off
XNQB1  QB    GPI2  QB1  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XNQB2  QB1   OU1   VSS  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XPQB1  QB    GPI2  VIN  VIN  sg13_lv_pmos w=1u     l=0.13u ng=1
XPQB2  QB    OU1   VIN  VIN  sg13_lv_pmos w=1u     l=0.13u ng=1
XNRB1  OFFB  QB    VSS  VSS  sg13_lv_nmos w=1u     l=0.13u ng=1
XNRB2  OFFB  GNB2  VSS  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XNRB3  OFFB  GNS1  VSS  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XPRB1  OFFB  QB    RB1  VIN  sg13_lv_pmos w=6u     l=0.13u ng=2
XPRB2  RB1   GNB2  RB2  VIN  sg13_lv_pmos w=6u     l=0.13u ng=2
XPRB3  RB2   GNS1  VIN  VIN  sg13_lv_pmos w=6u     l=0.13u ng=2

* ---------------------------------------------------------------- wire loads
XWT1    T1    VSS   cparasitic c=50f
XWB1    B1    VSS   cparasitic c=50f
XWT2    T2    VSS   cparasitic c=50f
XWB2    B2    VSS   cparasitic c=50f
XWGPI1  GPI1  VSS   cparasitic c=20f
XWGPI2  GPI2  VSS   cparasitic c=20f
XWGNS1  GNS1  VSS   cparasitic c=20f
XWGNS2  GNS2  VSS   cparasitic c=20f
XWGNO1  GNO1  VSS   cparasitic c=50f
XWGNO2  GNO2  VSS   cparasitic c=50f
XWGNB1  GNB1  VSS   cparasitic c=50f
XWGNB2  GNB2  VSS   cparasitic c=50f
XWOFFA  OFFA  VSS   cparasitic c=10f
XWOFFB  OFFB  VSS   cparasitic c=10f

.ends switch_matrix
