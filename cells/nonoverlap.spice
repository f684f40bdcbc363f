* ----------------------------------------------------------------
* nonoverlap.spice  delay D, enable latch, gate-sensed non-overlap
* ----------------------------------------------------------------
.subckt nonoverlap CK EN OFFA OFFB PA PB VIN VSS

* ---------------------------------------------------------------- clock buffer
XNCK1  CKB   CK    VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPCK1  CKB   CK    VIN VIN sg13_lv_pmos w=1u   l=0.13u ng=1
XNCK2  CKI   CKB   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPCK2  CKI   CKB   VIN VIN sg13_lv_pmos w=1u   l=0.13u ng=1

* ---------------------------------------------------------------- delay D
* Two long-channel stages set D. The second stage and the square-up see
* slow inputs, so they are clocked inverters whose pull-up and pull-down
* are never enabled together, which removes their through current. Each is
* clocked so that its edge after a CK edge is the enabled one. D2 therefore
* floats for up to D after each CK edge, at its last level.
XND1   D1    CKI   VSS  VSS sg13_lv_nmos w=0.15u l=4u   ng=1
XPD1   D1    CKI   VIN  VIN sg13_lv_pmos w=0.15u l=4u   ng=1

XND2   D2    D1    ND2  VSS sg13_lv_nmos w=0.15u l=4u   ng=1
XNC2   ND2   CKB   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPD2   D2    D1    PD2  VIN sg13_lv_pmos w=0.15u l=4u   ng=1
XPC2   PD2   CKB   VIN  VIN sg13_lv_pmos w=0.15u l=0.13u ng=1

* square-up, CKDB and CKD
* Each CK edge kicks D2 by about 0.5 V through the long gates. At ff_hot the
* enabled half then pulled the floating CKDB 0.35 V off its rail for all of
* D, and every gate on CKDB drew a through current. The weak keepers, gated
* by CKD, let the D2 device that holds the present level keep holding it.
XNSQ1  CKDB  D2    NSQ  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNCSQ  NSQ   CKI   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNKSQ  NSQ   CKD   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u  ng=1
XPSQ1  CKDB  D2    PSQ  VIN sg13_lv_pmos w=0.3u  l=0.13u ng=1
XPCSQ  PSQ   CKI   VIN  VIN sg13_lv_pmos w=0.3u  l=0.13u ng=1
XPKSQ  PSQ   CKD   VIN  VIN sg13_lv_pmos w=0.15u l=0.5u  ng=1
XNSQ2  CKD   CKDB  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPSQ2  CKD   CKDB  VIN  VIN sg13_lv_pmos w=0.6u  l=0.13u ng=1

* ---------------------------------------------------------------- enable latch
XNEN1  ENB   EN    VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPEN1  ENB   EN    VIN VIN sg13_lv_pmos w=1u   l=0.13u ng=1
XNEN2  ENI   ENB   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPEN2  ENI   ENB   VIN VIN sg13_lv_pmos w=1u   l=0.13u ng=1

* transparent while CKD is high
XNLI   ENI   CKD   LAT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPLI   ENI   CKDB  LAT VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
XNLB   LATB  LAT   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPLB   LATB  LAT   VIN VIN sg13_lv_pmos w=1u   l=0.13u ng=1
XNLF   LATF  LATB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPLF   LATF  LATB  VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
XNLH   LATF  CKDB  LAT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPLH   LATF  CKD   LAT VIN sg13_lv_pmos w=0.3u l=0.13u ng=1

* The gating reads a buffered copy. With LAT itself on the NAND gates, the
* falling stack nodes kicked LAT low at the closing edge while only the
* pass NMOS held it, and the latch stored 0 with EN high.
XNLQ   LATQ  LATB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPLQ   LATQ  LATB  VIN VIN sg13_lv_pmos w=1u   l=0.13u ng=1

* ---------------------------------------------------------------- phase requests
* REQA = NAND(LATQ, CKDB) is low only while phase B is requested
XNRA1  REQA  LATQ  NRA VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XNRA2  NRA   CKDB  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XPRA1  REQA  LATQ  VIN VIN sg13_lv_pmos w=0.5u  l=0.13u ng=1
XPRA2  REQA  CKDB  VIN VIN sg13_lv_pmos w=0.5u  l=0.13u ng=1

* ---------------------------------------------------------------- NOR-latch non-overlap
* PA needs REQA and OFFB, PB needs REQAN and OFFA
XNPA1  PAN   REQA  NPA VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XNPA2  NPA   OFFB  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XPPA1  PAN   REQA  VIN VIN sg13_lv_pmos w=1u   l=0.13u ng=1
XPPA2  PAN   OFFB  VIN VIN sg13_lv_pmos w=1u   l=0.13u ng=1

XNRQ   REQAN REQA  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPRQ   REQAN REQA  VIN VIN sg13_lv_pmos w=1u   l=0.13u ng=1
XNPB1  PBN   OFFA  NPB VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XNPB2  NPB   REQAN VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XPPB1  PBN   OFFA  VIN VIN sg13_lv_pmos w=1u   l=0.13u ng=1
XPPB2  PBN   REQAN VIN VIN sg13_lv_pmos w=1u   l=0.13u ng=1

* ---------------------------------------------------------------- phase buffers
* sized for the step-command gates of each phase and the phase wiring
XNBA   PA    PAN   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XPBA   PA    PAN   VIN VIN sg13_lv_pmos w=2u   l=0.13u ng=1
XNBB   PB    PBN   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XPBB   PB    PBN   VIN VIN sg13_lv_pmos w=2u   l=0.13u ng=1

* ---------------------------------------------------------------- wire loads
XWCKD  CKD   VSS   cparasitic c=5f
XWCKDB CKDB  VSS   cparasitic c=5f
XWPA   PA    VSS   cparasitic c=20f
XWPB   PB    VSS   cparasitic c=20f

.ends nonoverlap
