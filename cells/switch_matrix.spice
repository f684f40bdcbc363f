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
* in phase B. C2 is the mirror image. Widths hold R_out near 86 Ohm at
* ss_cold. The bottom-to-VOUT switch is an NMOS with a full-swing gate, so
* it conducts from VOUT = 0 and carries start-up.
XPI1   T1    GPI1  VIN  VIN  sg13_lv_pmos w=80u    l=0.13u ng=20
XNO1   T1    GNO1  VOUT VSS  sg13_lv_nmos w=400u   l=0.13u ng=80
XNB1   B1    GNB1  VOUT VSS  sg13_lv_nmos w=280u   l=0.13u ng=56
XNS1   B1    GNS1  VSS  VSS  sg13_lv_nmos w=44u    l=0.13u ng=11

XPI2   T2    GPI2  VIN  VIN  sg13_lv_pmos w=80u    l=0.13u ng=20
XNO2   T2    GNO2  VOUT VSS  sg13_lv_nmos w=400u   l=0.13u ng=80
XNB2   B2    GNB2  VOUT VSS  sg13_lv_nmos w=280u   l=0.13u ng=56
XNS2   B2    GNS2  VSS  VSS  sg13_lv_nmos w=44u    l=0.13u ng=11

* ---------------------------------------------------------------- two-step gate drive
* A full-swing gate is first connected to VOUT (RISE or IRISE through an
* NMOS, FALLN or IFALLN through a PMOS) and, once the delayed phase follows,
* to its rail (HIGHN or IHIGHN, LOW or ILOW). The first step takes its
* charge from VOUT on the way up and gives it back on the way down, which
* halves the net gate energy. OFFA and OFFB wait for the second step.

* ---------------------------------------------------------------- phase A timing
* PAD is PA delayed by the first step of a gate edge. The 0.4 um stages
* give about 1 ns at ss_cold, the longest step the dead time allows there.
XNE11   PAN      PA       VSS   VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XPE11   PAN      PA       VIN   VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1
XNE12   PAE      PAN      VSS   VSS  sg13_lv_nmos w=0.15u  l=0.4u   ng=1
XPE12   PAE      PAN      VIN   VIN  sg13_lv_pmos w=0.3u   l=0.4u   ng=1
XNE13   PAEN     PAE      VSS   VSS  sg13_lv_nmos w=0.15u  l=0.4u   ng=1
XPE13   PAEN     PAE      VIN   VIN  sg13_lv_pmos w=0.3u   l=0.4u   ng=1
XNE14   PAD      PAEN     VSS   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XPE14   PAD      PAEN     VIN   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1

* step commands for gates that follow PA
XNH11   HIGHNA   PA       SH1   VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XNH12   SH1      PAD      VSS   VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XPH11   HIGHNA   PA       VIN   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1
XPH12   HIGHNA   PAD      VIN   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1
XNL11   LOWA     PA       VSS   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XNL12   LOWA     PAD      VSS   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XPL11   LOWA     PA       SL1   VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1
XPL12   SL1      PAD      VIN   VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1
XNR11   RISEA    PAN      VSS   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XNR12   RISEA    PAD      VSS   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XPR11   RISEA    PAN      SR1   VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1
XPR12   SR1      PAD      VIN   VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1
XNF11   FALLNA   PAN      SF1   VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XNF12   SF1      PAD      VSS   VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XPF11   FALLNA   PAN      VIN   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1
XPF12   FALLNA   PAD      VIN   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1

* step commands for gates that follow not PA
XNK11   IHIGHNA  PAN      SK1   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XNK12   SK1      PAEN     VSS   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XPK11   IHIGHNA  PAN      VIN   VIN  sg13_lv_pmos w=0.5u   l=0.13u  ng=1
XPK12   IHIGHNA  PAEN     VIN   VIN  sg13_lv_pmos w=0.5u   l=0.13u  ng=1
XNM11   ILOWA    PAN      VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XNM12   ILOWA    PAEN     VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XPM11   ILOWA    PAN      SM1   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1
XPM12   SM1      PAEN     VIN   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1
XNQ11   IRISEA   PA       VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XNQ12   IRISEA   PAEN     VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XPQ11   IRISEA   PA       SQ1   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1
XPQ12   SQ1      PAEN     VIN   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1
XNP11   IFALLNA  PA       SP1   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XNP12   SP1      PAEN     VSS   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XPP11   IFALLNA  PA       VIN   VIN  sg13_lv_pmos w=0.5u   l=0.13u  ng=1
XPP12   IFALLNA  PAEN     VIN   VIN  sg13_lv_pmos w=0.5u   l=0.13u  ng=1

* ---------------------------------------------------------------- phase A gate drivers
* GNB1 and GNS2 follow PA, GPI1 follows not PA
XMP11   GNB1     HIGHNA   VIN   VIN  sg13_lv_pmos w=4u     l=0.13u  ng=2
XMN11   GNB1     LOWA     VSS   VSS  sg13_lv_nmos w=3u     l=0.13u  ng=1
XMR11   GNB1     RISEA    VOUT  VSS  sg13_lv_nmos w=4u     l=0.13u  ng=2
XMF11   GNB1     FALLNA   VOUT  VIN  sg13_lv_pmos w=6u     l=0.13u  ng=2

XMP12   GNS2     HIGHNA   VIN   VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1
XMN12   GNS2     LOWA     VSS   VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XMR12   GNS2     RISEA    VOUT  VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XMF12   GNS2     FALLNA   VOUT  VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1

XMP13   GPI1     IHIGHNA  VIN   VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1
XMN13   GPI1     ILOWA    VSS   VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XMR13   GPI1     IRISEA   VOUT  VSS  sg13_lv_nmos w=2u     l=0.13u  ng=1
XMF13   GPI1     IFALLNA  VOUT  VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1

* GNO2 follows PA, between VOUT and VIN
* Its pull-down to VOUT waits for PAD like the full-swing gates, so the top
* node sees no longer a dead time than the others. The pull-up is only 5 um,
* which keeps the dead time above 0.3 ns at ff_hot start-up, where the gate
* starts from a low VOUT.
XPU13   GNO2     PAN      VIN   VIN  sg13_lv_pmos w=5u     l=0.13u  ng=1
XPU14   GNO2     IHIGHNA  VOUT  VIN  sg13_lv_pmos w=8u     l=0.13u  ng=3
XNU14   GNO2     LOWA     VOUT  VSS  sg13_lv_nmos w=3u     l=0.13u  ng=1

* ---------------------------------------------------------------- phase B timing
* PBD is PB delayed by the first step of a gate edge. The 0.4 um stages
* give about 1 ns at ss_cold, the longest step the dead time allows there.
XNE21   PBN      PB       VSS   VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XPE21   PBN      PB       VIN   VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1
XNE22   PBE      PBN      VSS   VSS  sg13_lv_nmos w=0.15u  l=0.4u   ng=1
XPE22   PBE      PBN      VIN   VIN  sg13_lv_pmos w=0.3u   l=0.4u   ng=1
XNE23   PBEN     PBE      VSS   VSS  sg13_lv_nmos w=0.15u  l=0.4u   ng=1
XPE23   PBEN     PBE      VIN   VIN  sg13_lv_pmos w=0.3u   l=0.4u   ng=1
XNE24   PBD      PBEN     VSS   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XPE24   PBD      PBEN     VIN   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1

* step commands for gates that follow PB
XNH21   HIGHNB   PB       SH2   VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XNH22   SH2      PBD      VSS   VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XPH21   HIGHNB   PB       VIN   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1
XPH22   HIGHNB   PBD      VIN   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1
XNL21   LOWB     PB       VSS   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XNL22   LOWB     PBD      VSS   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XPL21   LOWB     PB       SL2   VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1
XPL22   SL2      PBD      VIN   VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1
XNR21   RISEB    PBN      VSS   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XNR22   RISEB    PBD      VSS   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XPR21   RISEB    PBN      SR2   VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1
XPR22   SR2      PBD      VIN   VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1
XNF21   FALLNB   PBN      SF2   VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XNF22   SF2      PBD      VSS   VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XPF21   FALLNB   PBN      VIN   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1
XPF22   FALLNB   PBD      VIN   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1

* step commands for gates that follow not PB
XNK21   IHIGHNB  PBN      SK2   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XNK22   SK2      PBEN     VSS   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XPK21   IHIGHNB  PBN      VIN   VIN  sg13_lv_pmos w=0.5u   l=0.13u  ng=1
XPK22   IHIGHNB  PBEN     VIN   VIN  sg13_lv_pmos w=0.5u   l=0.13u  ng=1
XNM21   ILOWB    PBN      VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XNM22   ILOWB    PBEN     VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XPM21   ILOWB    PBN      SM2   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1
XPM22   SM2      PBEN     VIN   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1
XNQ21   IRISEB   PB       VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XNQ22   IRISEB   PBEN     VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XPQ21   IRISEB   PB       SQ2   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1
XPQ22   SQ2      PBEN     VIN   VIN  sg13_lv_pmos w=1u     l=0.13u  ng=1
XNP21   IFALLNB  PB       SP2   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XNP22   SP2      PBEN     VSS   VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1
XPP21   IFALLNB  PB       VIN   VIN  sg13_lv_pmos w=0.5u   l=0.13u  ng=1
XPP22   IFALLNB  PBEN     VIN   VIN  sg13_lv_pmos w=0.5u   l=0.13u  ng=1

* ---------------------------------------------------------------- phase B gate drivers
* GNB2 and GNS1 follow PB, GPI2 follows not PB
XMP21   GNB2     HIGHNB   VIN   VIN  sg13_lv_pmos w=4u     l=0.13u  ng=2
XMN21   GNB2     LOWB     VSS   VSS  sg13_lv_nmos w=3u     l=0.13u  ng=1
XMR21   GNB2     RISEB    VOUT  VSS  sg13_lv_nmos w=4u     l=0.13u  ng=2
XMF21   GNB2     FALLNB   VOUT  VIN  sg13_lv_pmos w=6u     l=0.13u  ng=2

XMP22   GNS1     HIGHNB   VIN   VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1
XMN22   GNS1     LOWB     VSS   VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XMR22   GNS1     RISEB    VOUT  VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XMF22   GNS1     FALLNB   VOUT  VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1

XMP23   GPI2     IHIGHNB  VIN   VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1
XMN23   GPI2     ILOWB    VSS   VSS  sg13_lv_nmos w=1u     l=0.13u  ng=1
XMR23   GPI2     IRISEB   VOUT  VSS  sg13_lv_nmos w=2u     l=0.13u  ng=1
XMF23   GPI2     IFALLNB  VOUT  VIN  sg13_lv_pmos w=2u     l=0.13u  ng=1

* GNO1 follows PB, between VOUT and VIN
* Its pull-down to VOUT waits for PBD like the full-swing gates, so the top
* node sees no longer a dead time than the others. The pull-up is only 5 um,
* which keeps the dead time above 0.3 ns at ff_hot start-up, where the gate
* starts from a low VOUT.
XPU23   GNO1     PBN      VIN   VIN  sg13_lv_pmos w=5u     l=0.13u  ng=1
XPU24   GNO1     IHIGHNB  VOUT  VIN  sg13_lv_pmos w=8u     l=0.13u  ng=3
XNU24   GNO1     LOWB     VOUT  VSS  sg13_lv_nmos w=3u     l=0.13u  ng=1

* ---------------------------------------------------------------- gate sensing
* The top NMOS gate is read by a PMOS with its source and well on the gate
* and its gate on VOUT, so ONn follows the gate while the gate is more than
* one threshold above VOUT, at any VOUT. The long NMOS pull-down, enabled by
* the off command (PAN or PBN), wins only once that PMOS has nearly stopped.
XPUS1  ON1   VOUT  GNO1 GNO1 sg13_lv_pmos w=2u     l=0.13u ng=1
XNUS1  ON1   PBN   VSS  VSS  sg13_lv_nmos w=0.3u   l=2u    ng=1
XPUA1  OU1   ON1   VIN  VIN  sg13_lv_pmos w=0.3u   l=0.13u ng=1
XNUA1  OU1   ON1   VSS  VSS  sg13_lv_nmos w=0.15u  l=0.13u ng=1
XPUS2  ON2   VOUT  GNO2 GNO2 sg13_lv_pmos w=2u     l=0.13u ng=1
XNUS2  ON2   PAN   VSS  VSS  sg13_lv_nmos w=0.3u   l=2u    ng=1
XPUA2  OU2   ON2   VIN  VIN  sg13_lv_pmos w=0.3u   l=0.13u ng=1
XNUA2  OU2   ON2   VSS  VSS  sg13_lv_nmos w=0.15u  l=0.13u ng=1

* OFFA = all of XPI1, XNB1, XNO2, XNS2 off
* The full-swing gates rest near VOUT for the first step. The 1 um NMOS on
* GNB and GNS hold OFFA low there, and the NAND on GPI has a weak NMOS, so
* OFFA waits for the second step.
XNQA1  QA    GPI1  QA1  VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1
XNQA2  QA1   OU2   VSS  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XPQA1  QA    GPI1  VIN  VIN  sg13_lv_pmos w=2u     l=0.13u ng=1
XPQA2  QA    OU2   VIN  VIN  sg13_lv_pmos w=1u     l=0.13u ng=1
XNRA1  OFFA  QA    VSS  VSS  sg13_lv_nmos w=1u     l=0.13u ng=1
XNRA2  OFFA  GNB1  VSS  VSS  sg13_lv_nmos w=1u     l=0.13u ng=1
XNRA3  OFFA  GNS2  VSS  VSS  sg13_lv_nmos w=1u     l=0.13u ng=1
XPRA1  OFFA  QA    RA1  VIN  sg13_lv_pmos w=4u     l=0.13u ng=2
XPRA2  RA1   GNB1  RA2  VIN  sg13_lv_pmos w=4u     l=0.13u ng=2
XPRA3  RA2   GNS2  VIN  VIN  sg13_lv_pmos w=4u     l=0.13u ng=2

* OFFB = all of XPI2, XNB2, XNO1, XNS1 off
XNQB1  QB    GPI2  QB1  VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1
XNQB2  QB1   OU1   VSS  VSS  sg13_lv_nmos w=2u     l=0.13u ng=1
XPQB1  QB    GPI2  VIN  VIN  sg13_lv_pmos w=2u     l=0.13u ng=1
XPQB2  QB    OU1   VIN  VIN  sg13_lv_pmos w=1u     l=0.13u ng=1
XNRB1  OFFB  QB    VSS  VSS  sg13_lv_nmos w=1u     l=0.13u ng=1
XNRB2  OFFB  GNB2  VSS  VSS  sg13_lv_nmos w=1u     l=0.13u ng=1
XNRB3  OFFB  GNS1  VSS  VSS  sg13_lv_nmos w=1u     l=0.13u ng=1
XPRB1  OFFB  QB    RB1  VIN  sg13_lv_pmos w=4u     l=0.13u ng=2
XPRB2  RB1   GNB2  RB2  VIN  sg13_lv_pmos w=4u     l=0.13u ng=2
XPRB3  RB2   GNS1  VIN  VIN  sg13_lv_pmos w=4u     l=0.13u ng=2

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
