* ----------------------------------------------------------------
* comparator.spice  PMOS-input StrongARM with width trim
* ----------------------------------------------------------------

.subckt comparator INP INN CK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FIRE VIN VSS

* ---------------------------------------------------------------- clock delay
* Evaluation starts once both samplers have opened their input switches and
* grounded their bottom plates again, 35 to 52 ps earlier on the extraction.
* Long-channel stages would wait longer, but four of them took 1.3 ns at
* ss_cold with their drawn wire, all of it inside the decision time.
xck1n  ckd1   CK     VSS  VSS sg13_lv_nmos w=0.15u  l=0.13u ng=1
xck1p  ckd1   CK     VIN  VIN sg13_lv_pmos w=0.3u   l=0.13u ng=1
xck2n  ckd    ckd1   VSS  VSS sg13_lv_nmos w=0.6u   l=0.13u ng=1
xck2p  ckd    ckd1   VIN  VIN sg13_lv_pmos w=1.2u   l=0.13u ng=1

* ---------------------------------------------------------------- tail
* Sized for a 4 ns decision at ss_cold. A weaker tail keeps the pair deeper in
* weak inversion but cannot charge p1 and p2 in time at 1.08 V and 0 C.
xtail  tail   ckd    VIN  VIN sg13_lv_pmos w=3.6u l=0.13u ng=3

* ---------------------------------------------------------------- trim decode
xtb4n  trimb4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xtb4p  trimb4 TRIM4 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
xtb3n  trimb3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xtb3p  trimb3 TRIM3 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
xtb2n  trimb2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xtb2p  trimb2 TRIM2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
xtb1n  trimb1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xtb1p  trimb1 TRIM1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
xtb0n  trimb0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xtb0p  trimb0 TRIM0 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1

* ---------------------------------------------------------------- input pair
* Every branch holds one device on INP and one of equal size on INN, so both
* held nodes see the same gate area and drain swing, and the evaluation
* kicks them equally at every code. The offset comes from where the
* branches drain. A trim segment on p1 adds to the INP side and the fixed
* segment on p2 takes from it, so dV rises with the code. Every branch has a
* source switch of 0.6 times its width, so all see the same drop.
*
* The larger branches are drawn in two halves, a and b, one each side of
* the common centroid, each with its own switch beside it. A source node of
* an unused segment floats, and once p1 passes the gates by a threshold it
* takes charge from p1. With both inputs near 0 V that moved the offset by
* tens of mV when the source nodes ran the length of the array. Segment x
* is held off on p2, and its floating source takes the like charge from p2.

* half a
xswpa  spa    VSS    tail  VIN  sg13_lv_pmos w=2.4u    l=0.13u  ng=1
xinpa  p1     INP    spa   VIN  sg13_lv_pmos w=4u      l=0.13u  ng=2
xswna  sna    VSS    tail  VIN  sg13_lv_pmos w=2.4u    l=0.13u  ng=1
xinna  p2     INN    sna   VIN  sg13_lv_pmos w=4u      l=0.13u  ng=2
xswfa  sfa    VSS    tail  VIN  sg13_lv_pmos w=0.72u   l=0.13u  ng=1
xpfa   p2     INP    sfa   VIN  sg13_lv_pmos w=0.6u    l=0.34u  ng=1
xnfa   p2     INN    sfa   VIN  sg13_lv_pmos w=0.6u    l=0.34u  ng=1
xsw4a  s4a    trimb4 tail  VIN  sg13_lv_pmos w=1.44u   l=0.13u  ng=1
xpa4a  p1     INP    s4a   VIN  sg13_lv_pmos w=1.2u    l=0.34u  ng=2
xna4a  p1     INN    s4a   VIN  sg13_lv_pmos w=1.2u    l=0.34u  ng=2
xsw3a  s3a    trimb3 tail  VIN  sg13_lv_pmos w=0.72u   l=0.13u  ng=1
xpa3a  p1     INP    s3a   VIN  sg13_lv_pmos w=0.6u    l=0.34u  ng=1
xna3a  p1     INN    s3a   VIN  sg13_lv_pmos w=0.6u    l=0.34u  ng=1
xswxa  sxa    VIN    tail  VIN  sg13_lv_pmos w=1.08u   l=0.13u  ng=1
xpxa   p2     INP    sxa   VIN  sg13_lv_pmos w=0.9u    l=0.34u  ng=1
xnxa   p2     INN    sxa   VIN  sg13_lv_pmos w=0.9u    l=0.34u  ng=1

* half b
xswpb  spb    VSS    tail  VIN  sg13_lv_pmos w=2.4u    l=0.13u  ng=1
xinpb  p1     INP    spb   VIN  sg13_lv_pmos w=4u      l=0.13u  ng=2
xswnb  snb    VSS    tail  VIN  sg13_lv_pmos w=2.4u    l=0.13u  ng=1
xinnb  p2     INN    snb   VIN  sg13_lv_pmos w=4u      l=0.13u  ng=2
xswfb  sfb    VSS    tail  VIN  sg13_lv_pmos w=0.72u   l=0.13u  ng=1
xpfb   p2     INP    sfb   VIN  sg13_lv_pmos w=0.6u    l=0.34u  ng=1
xnfb   p2     INN    sfb   VIN  sg13_lv_pmos w=0.6u    l=0.34u  ng=1
xsw4b  s4b    trimb4 tail  VIN  sg13_lv_pmos w=1.44u   l=0.13u  ng=1
xpa4b  p1     INP    s4b   VIN  sg13_lv_pmos w=1.2u    l=0.34u  ng=2
xna4b  p1     INN    s4b   VIN  sg13_lv_pmos w=1.2u    l=0.34u  ng=2
xsw3b  s3b    trimb3 tail  VIN  sg13_lv_pmos w=0.72u   l=0.13u  ng=1
xpa3b  p1     INP    s3b   VIN  sg13_lv_pmos w=0.6u    l=0.34u  ng=1
xna3b  p1     INN    s3b   VIN  sg13_lv_pmos w=0.6u    l=0.34u  ng=1
xswxb  sxb    VIN    tail  VIN  sg13_lv_pmos w=1.08u   l=0.13u  ng=1
xpxb   p2     INP    sxb   VIN  sg13_lv_pmos w=0.9u    l=0.34u  ng=1
xnxb   p2     INN    sxb   VIN  sg13_lv_pmos w=0.9u    l=0.34u  ng=1

* Segments 2 to 4 are built of 0.6 um fingers, so their weights stay binary
* and the array stays short. Segments 1 and 0 are single narrow fingers.
xsw2   s2     trimb2 tail  VIN  sg13_lv_pmos w=0.72u   l=0.13u  ng=1
xpa2   p1     INP    s2    VIN  sg13_lv_pmos w=0.6u    l=0.34u  ng=1
xna2   p1     INN    s2    VIN  sg13_lv_pmos w=0.6u    l=0.34u  ng=1
xsw1   s1     trimb1 tail  VIN  sg13_lv_pmos w=0.36u   l=0.13u  ng=1
xpa1   p1     INP    s1    VIN  sg13_lv_pmos w=0.3u    l=0.34u  ng=1
xna1   p1     INN    s1    VIN  sg13_lv_pmos w=0.3u    l=0.34u  ng=1
xsw0   s0     trimb0 tail  VIN  sg13_lv_pmos w=0.18u   l=0.13u  ng=1
xpa0   p1     INP    s0    VIN  sg13_lv_pmos w=0.15u   l=0.34u  ng=1
xna0   p1     INN    s0    VIN  sg13_lv_pmos w=0.15u   l=0.34u  ng=1

* The dummy makes the capacitance of p2, wire included, equal to that of p1,
* so dV follows the width ratio alone. With 4 um dV fell by 1.8 mV from tt
* to ff_hot, with 6.2 um it holds within 0.8 mV at code 01110.
xdum   p2     VIN    VIN   VIN  sg13_lv_pmos w=6.2u    l=0.13u ng=4

* ---------------------------------------------------------------- latch
* Each cross-coupled PMOS sits in its own n-well tied to its source, so it
* conducts without waiting for p1 or p2 to overcome the body effect. The
* devices are sized for the 8 fF of drawn wire on x1 and x2.
xlp1   x1     x2     p1   p1  sg13_lv_pmos w=3u l=0.13u ng=1
xlp2   x2     x1     p2   p2  sg13_lv_pmos w=3u l=0.13u ng=1
xln1   x1     x2     VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xln2   x2     x1     VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* ---------------------------------------------------------------- reset
xrp1   p1     ckd    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrp2   p2     ckd    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrx1   x1     ckd    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrx2   x2     ckd    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---------------------------------------------------------------- SR latch
* The latch reads x1 and x2 through inverters that switch near 0.6 V. A
* decision near threshold holds both nodes together near 0.4 V for a while,
* and a NOR latch read directly would start to pull both of its outputs down.
* The inverters and the NAND latch are sized for 8 and 17 fF of drawn wire
* on y1, y2, q and qb, which took 1.4 ns of the decision at ss_cold.
xy1n   y1     x1     VSS  VSS sg13_lv_nmos w=0.9u  l=0.5u  ng=1
xy1p   y1     x1     VIN  VIN sg13_lv_pmos w=2u    l=0.13u ng=1
xy2n   y2     x2     VSS  VSS sg13_lv_nmos w=0.9u  l=0.5u  ng=1
xy2p   y2     x2     VIN  VIN sg13_lv_pmos w=2u    l=0.13u ng=1
xs1n   q      y2     sq   VSS sg13_lv_nmos w=1.2u  l=0.13u ng=1
xs2n   sq     qb     VSS  VSS sg13_lv_nmos w=1.2u  l=0.13u ng=1
xs1p   q      y2     VIN  VIN sg13_lv_pmos w=1.2u  l=0.13u ng=1
xs2p   q      qb     VIN  VIN sg13_lv_pmos w=1.2u  l=0.13u ng=1
xs3n   qb     y1     sqb  VSS sg13_lv_nmos w=1.2u  l=0.13u ng=1
xs4n   sqb    q      VSS  VSS sg13_lv_nmos w=1.2u  l=0.13u ng=1
xs3p   qb     y1     VIN  VIN sg13_lv_pmos w=1.2u  l=0.13u ng=1
xs4p   qb     q      VIN  VIN sg13_lv_pmos w=1.2u  l=0.13u ng=1

* ---------------------------------------------------------------- output
xon    FIRE   qb     VSS  VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
xop    FIRE   qb     VIN  VIN sg13_lv_pmos w=1.5u  l=0.13u ng=1

.ends comparator
