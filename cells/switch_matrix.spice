* ----------------------------------------------------------------
* switch_matrix.spice  2:1 series-parallel stage, split-rail drivers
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
XPI1   T1    GPI1  VIN  VIN  sg13_lv_pmos w=96u  l=0.13u ng=24
XNO1   T1    GNO1  VOUT VSS  sg13_lv_nmos w=480u l=0.13u ng=96
XPO1   B1    GPO1  VOUT VOUT sg13_lv_pmos w=960u l=0.13u ng=192
XST1   B1    GST1  VOUT VSS  sg13_lv_nmos w=24u  l=0.13u ng=6
XNS1   B1    GNS1  VSS  VSS  sg13_lv_nmos w=48u  l=0.13u ng=12

XPI2   T2    GPI2  VIN  VIN  sg13_lv_pmos w=96u  l=0.13u ng=24
XNO2   T2    GNO2  VOUT VSS  sg13_lv_nmos w=480u l=0.13u ng=96
XPO2   B2    GPO2  VOUT VOUT sg13_lv_pmos w=960u l=0.13u ng=192
XST2   B2    GST2  VOUT VSS  sg13_lv_nmos w=24u  l=0.13u ng=6
XNS2   B2    GNS2  VSS  VSS  sg13_lv_nmos w=48u  l=0.13u ng=12

* ---------------------------------------------------------------- C1 drivers
* GPI1 = not PA, full swing
XNA11  A11   PA    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XPA11  A11   PA    VIN  VIN  sg13_lv_pmos w=2u   l=0.13u ng=1
XNA12  A12   A11   VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XPA12  A12   A11   VIN  VIN  sg13_lv_pmos w=6u   l=0.13u ng=2
XNA13  GPI1  A12   VSS  VSS  sg13_lv_nmos w=12u  l=0.13u ng=4
XPA13  GPI1  A12   VIN  VIN  sg13_lv_pmos w=24u  l=0.13u ng=6

* GST1 = PA, full swing
XNS11  S11   PA    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XPS11  S11   PA    VIN  VIN  sg13_lv_pmos w=2u   l=0.13u ng=1
XNS12  GST1  S11   VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XPS12  GST1  S11   VIN  VIN  sg13_lv_pmos w=8u   l=0.13u ng=2

* GPO1 = not PA, lower domain VSS..VOUT
XNL11  L11   PA    VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XPL11  L11   PA    VOUT VOUT sg13_lv_pmos w=8u   l=0.13u ng=2
XNL12  GPO1B L11   VSS  VSS  sg13_lv_nmos w=16u  l=0.13u ng=4
XPL12  GPO1B L11   VOUT VOUT sg13_lv_pmos w=48u  l=0.13u ng=12
XNL13  GPO1  GPO1B VSS  VSS  sg13_lv_nmos w=96u  l=0.13u ng=24
XPL13  GPO1  GPO1B VOUT VOUT sg13_lv_pmos w=192u l=0.13u ng=48

* GNO1 = PB, upper domain VOUT..VIN
XNU11  U11   PB    VOUT VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XPU11  U11   PB    VIN  VIN  sg13_lv_pmos w=2u   l=0.13u ng=1
XNU12  U12   U11   VOUT VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XPU12  U12   U11   VIN  VIN  sg13_lv_pmos w=12u  l=0.13u ng=3
XNU13  GNO1B U12   VOUT VSS  sg13_lv_nmos w=32u  l=0.13u ng=8
XPU13  GNO1B U12   VIN  VIN  sg13_lv_pmos w=16u  l=0.13u ng=4
XNU14  GNO1  GNO1B VOUT VSS  sg13_lv_nmos w=96u  l=0.13u ng=24
XPU14  GNO1  GNO1B VIN  VIN  sg13_lv_pmos w=96u  l=0.13u ng=24

* GNS1 = PB, full swing
XNN11  N11   PB    VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XPN11  N11   PB    VIN  VIN  sg13_lv_pmos w=4u   l=0.13u ng=1
XNN12  GNS1  N11   VSS  VSS  sg13_lv_nmos w=8u   l=0.13u ng=2
XPN12  GNS1  N11   VIN  VIN  sg13_lv_pmos w=16u  l=0.13u ng=4

* ---------------------------------------------------------------- C2 drivers
XNA21  A21   PB    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XPA21  A21   PB    VIN  VIN  sg13_lv_pmos w=2u   l=0.13u ng=1
XNA22  A22   A21   VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XPA22  A22   A21   VIN  VIN  sg13_lv_pmos w=6u   l=0.13u ng=2
XNA23  GPI2  A22   VSS  VSS  sg13_lv_nmos w=12u  l=0.13u ng=4
XPA23  GPI2  A22   VIN  VIN  sg13_lv_pmos w=24u  l=0.13u ng=6

XNS21  S21   PB    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XPS21  S21   PB    VIN  VIN  sg13_lv_pmos w=2u   l=0.13u ng=1
XNS22  GST2  S21   VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XPS22  GST2  S21   VIN  VIN  sg13_lv_pmos w=8u   l=0.13u ng=2

XNL21  L21   PB    VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XPL21  L21   PB    VOUT VOUT sg13_lv_pmos w=8u   l=0.13u ng=2
XNL22  GPO2B L21   VSS  VSS  sg13_lv_nmos w=16u  l=0.13u ng=4
XPL22  GPO2B L21   VOUT VOUT sg13_lv_pmos w=48u  l=0.13u ng=12
XNL23  GPO2  GPO2B VSS  VSS  sg13_lv_nmos w=96u  l=0.13u ng=24
XPL23  GPO2  GPO2B VOUT VOUT sg13_lv_pmos w=192u l=0.13u ng=48

XNU21  U21   PA    VOUT VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XPU21  U21   PA    VIN  VIN  sg13_lv_pmos w=2u   l=0.13u ng=1
XNU22  U22   U21   VOUT VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XPU22  U22   U21   VIN  VIN  sg13_lv_pmos w=12u  l=0.13u ng=3
XNU23  GNO2B U22   VOUT VSS  sg13_lv_nmos w=32u  l=0.13u ng=8
XPU23  GNO2B U22   VIN  VIN  sg13_lv_pmos w=16u  l=0.13u ng=4
XNU24  GNO2  GNO2B VOUT VSS  sg13_lv_nmos w=96u  l=0.13u ng=24
XPU24  GNO2  GNO2B VIN  VIN  sg13_lv_pmos w=96u  l=0.13u ng=24

XNN21  N21   PA    VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XPN21  N21   PA    VIN  VIN  sg13_lv_pmos w=4u   l=0.13u ng=1
XNN22  GNS2  N21   VSS  VSS  sg13_lv_nmos w=8u   l=0.13u ng=2
XPN22  GNS2  N21   VIN  VIN  sg13_lv_pmos w=16u  l=0.13u ng=4

* ---------------------------------------------------------------- gate sensing
* Upper-domain gates are read by PMOS from VIN, which conduct only while the
* gate sits at VOUT, so the sense works from VOUT = 0 upward.
XPUA1  OU1   GNO1  VIN  VIN  sg13_lv_pmos w=3u   l=0.13u ng=1
XPUB1  OU1B  GNO1B VIN  VIN  sg13_lv_pmos w=2u   l=0.13u ng=1
XNUA1  OU1   OU1B  VSS  VSS  sg13_lv_nmos w=0.15u l=1u ng=1
XNUB1  OU1B  OU1   VSS  VSS  sg13_lv_nmos w=0.15u l=1u ng=1
XPUA2  OU2   GNO2  VIN  VIN  sg13_lv_pmos w=3u   l=0.13u ng=1
XPUB2  OU2B  GNO2B VIN  VIN  sg13_lv_pmos w=2u   l=0.13u ng=1
XNUA2  OU2   OU2B  VSS  VSS  sg13_lv_nmos w=0.15u l=1u ng=1
XNUB2  OU2B  OU2   VSS  VSS  sg13_lv_nmos w=0.15u l=1u ng=1

* Lower-domain gates are read by NMOS to VSS. Below about 0.3 V of VOUT they
* cannot flip the shifter, so VLOW forces the off reading; the bottom PMOS
* cannot conduct there and the start-up NMOS is sensed on its own.
XNLA1  OL1B  GPO1  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XNLB1  OL1   GPO1B VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XNLD1  OL1B  VLOW  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XPLA1  OL1B  OL1   VIN  VIN  sg13_lv_pmos w=0.15u l=2u ng=1
XPLB1  OL1   OL1B  VIN  VIN  sg13_lv_pmos w=0.15u l=2u ng=1
XNLA2  OL2B  GPO2  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XNLB2  OL2   GPO2B VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XNLD2  OL2B  VLOW  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XPLA2  OL2B  OL2   VIN  VIN  sg13_lv_pmos w=0.15u l=2u ng=1
XPLB2  OL2   OL2B  VIN  VIN  sg13_lv_pmos w=0.15u l=2u ng=1

* start-up detector, trips near 0.3 V of VOUT
XNVL   VLOW  VOUT  VSS  VSS  sg13_lv_nmos w=1u   l=0.5u  ng=1
XPVL   VLOW  VOUT  VIN  VIN  sg13_lv_pmos w=0.15u l=4u  ng=1

* OFFA = all of XPI1, XPO1, XST1, XNO2, XNS2 off. OL1B is read on its
* falling edge, which the strong sense NMOS makes.
XNQA1  QA    GPI1  QA1  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XNQA2  QA1   OU2   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XPQA1  QA    GPI1  VIN  VIN  sg13_lv_pmos w=1u   l=0.13u ng=1
XPQA2  QA    OU2   VIN  VIN  sg13_lv_pmos w=1u   l=0.13u ng=1
XNRA1  OFFA  QA    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XNRA2  OFFA  OL1B  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XNRA3  OFFA  GST1  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XNRA4  OFFA  GNS2  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XPRA1  OFFA  QA    RA1  VIN  sg13_lv_pmos w=4u   l=0.13u ng=1
XPRA2  RA1   OL1B  RA2  VIN  sg13_lv_pmos w=4u   l=0.13u ng=1
XPRA3  RA2   GST1  RA3  VIN  sg13_lv_pmos w=4u   l=0.13u ng=1
XPRA4  RA3   GNS2  VIN  VIN  sg13_lv_pmos w=4u   l=0.13u ng=1

* OFFB = all of XNO1, XNS1, XPI2, XPO2, XST2 off
XNQB1  QB    GPI2  QB1  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XNQB2  QB1   OU1   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XPQB1  QB    GPI2  VIN  VIN  sg13_lv_pmos w=1u   l=0.13u ng=1
XPQB2  QB    OU1   VIN  VIN  sg13_lv_pmos w=1u   l=0.13u ng=1
XNRB1  OFFB  QB    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XNRB2  OFFB  OL2B  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XNRB3  OFFB  GST2  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XNRB4  OFFB  GNS1  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XPRB1  OFFB  QB    RB1  VIN  sg13_lv_pmos w=4u   l=0.13u ng=1
XPRB2  RB1   OL2B  RB2  VIN  sg13_lv_pmos w=4u   l=0.13u ng=1
XPRB3  RB2   GST2  RB3  VIN  sg13_lv_pmos w=4u   l=0.13u ng=1
XPRB4  RB3   GNS1  VIN  VIN  sg13_lv_pmos w=4u   l=0.13u ng=1

* ---------------------------------------------------------------- wire loads
XWT1   T1    VSS   cparasitic c=50f
XWB1   B1    VSS   cparasitic c=50f
XWT2   T2    VSS   cparasitic c=50f
XWB2   B2    VSS   cparasitic c=50f
XWGI1  GPI1  VSS   cparasitic c=20f
XWGI2  GPI2  VSS   cparasitic c=20f
XWGS1  GNS1  VSS   cparasitic c=20f
XWGS2  GNS2  VSS   cparasitic c=20f
XWGO1  GNO1  VSS   cparasitic c=50f
XWGO2  GNO2  VSS   cparasitic c=50f
XWGP1  GPO1  VSS   cparasitic c=50f
XWGP2  GPO2  VSS   cparasitic c=50f
XWGT1  GST1  VSS   cparasitic c=10f
XWGT2  GST2  VSS   cparasitic c=10f
XWOA   OFFA  VSS   cparasitic c=10f
XWOB   OFFB  VSS   cparasitic c=10f

.ends switch_matrix
