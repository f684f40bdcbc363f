* ----------------------------------------------------------------
* comparator.spice  PMOS-input StrongARM with width trim
* ----------------------------------------------------------------

.subckt comparator INP INN CK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FIRE VIN VSS

* ---------------------------------------------------------------- clock delay
* Evaluation starts once both samplers have opened their input switches and
* grounded their bottom plates again, about 0.2 ns later at every corner. An
* earlier start kicks the held nodes while their plates float.
xck1n  ckd1   CK     VSS  VSS sg13_lv_nmos w=0.15u  l=0.55u ng=1
xck1p  ckd1   CK     VIN  VIN sg13_lv_pmos w=0.3u   l=0.55u ng=1
xck2n  ckd2   ckd1   VSS  VSS sg13_lv_nmos w=0.15u  l=0.55u ng=1
xck2p  ckd2   ckd1   VIN  VIN sg13_lv_pmos w=0.3u   l=0.55u ng=1
xck3n  ckd3   ckd2   VSS  VSS sg13_lv_nmos w=0.15u  l=0.55u ng=1
xck3p  ckd3   ckd2   VIN  VIN sg13_lv_pmos w=0.3u   l=0.55u ng=1
xck4n  ckd    ckd3   VSS  VSS sg13_lv_nmos w=0.6u   l=0.13u ng=1
xck4p  ckd    ckd3   VIN  VIN sg13_lv_pmos w=1.2u   l=0.13u ng=1

* ---------------------------------------------------------------- tail
* Sized for a 4 ns decision at ss_cold. A weaker tail keeps the pair deeper in
* weak inversion but cannot charge p1 and p2 in time at 1.08 V and 0 C.
xtail  tail   ckd    VIN  VIN sg13_lv_pmos w=1.4u l=0.13u ng=1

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
xswp   sp     VSS    tail  VIN  sg13_lv_pmos w=4.8u    l=0.13u ng=8
xinp   p1     INP    sp    VIN  sg13_lv_pmos w=8u      l=0.13u ng=8
xswn   sn     VSS    tail  VIN  sg13_lv_pmos w=4.8u    l=0.13u ng=8
xinn   p2     INN    sn    VIN  sg13_lv_pmos w=8u      l=0.13u ng=8
xswf   sf     VSS    tail  VIN  sg13_lv_pmos w=0.72u   l=0.13u ng=4
xpf    p2     INP    sf    VIN  sg13_lv_pmos w=0.6u    l=0.34u ng=4
xnf    p2     INN    sf    VIN  sg13_lv_pmos w=0.6u    l=0.34u ng=4
xsw4   s4     trimb4 tail  VIN  sg13_lv_pmos w=2.88u   l=0.13u ng=16
xpa4   p1     INP    s4    VIN  sg13_lv_pmos w=2.4u    l=0.34u ng=16
xna4   p1     INN    s4    VIN  sg13_lv_pmos w=2.4u    l=0.34u ng=16
xsw3   s3     trimb3 tail  VIN  sg13_lv_pmos w=1.44u   l=0.13u ng=8
xpa3   p1     INP    s3    VIN  sg13_lv_pmos w=1.2u    l=0.34u ng=8
xna3   p1     INN    s3    VIN  sg13_lv_pmos w=1.2u    l=0.34u ng=8
xsw2   s2     trimb2 tail  VIN  sg13_lv_pmos w=0.72u   l=0.13u ng=4
xpa2   p1     INP    s2    VIN  sg13_lv_pmos w=0.6u    l=0.34u ng=4
xna2   p1     INN    s2    VIN  sg13_lv_pmos w=0.6u    l=0.34u ng=4
xsw1   s1     trimb1 tail  VIN  sg13_lv_pmos w=0.36u   l=0.13u ng=2
xpa1   p1     INP    s1    VIN  sg13_lv_pmos w=0.3u    l=0.34u ng=2
xna1   p1     INN    s1    VIN  sg13_lv_pmos w=0.3u    l=0.34u ng=2
xsw0   s0     trimb0 tail  VIN  sg13_lv_pmos w=0.18u   l=0.13u ng=1
xpa0   p1     INP    s0    VIN  sg13_lv_pmos w=0.15u   l=0.34u ng=1
xna0   p1     INN    s0    VIN  sg13_lv_pmos w=0.15u   l=0.34u ng=1
* The segments that are off at the nominal code float at their sources, and
* once p1 passes their gates by a threshold they take charge from it. With
* both inputs near 0 V that happens inside the decision and moved the offset
* by about -35 mV at ss_cold. A segment of eleven finger pairs, held off on
* p2, takes the like charge from p2. Fifteen pairs overshot at ff_hot.
xswx   sx     VIN    tail  VIN  sg13_lv_pmos w=1.98u   l=0.13u ng=11
xpx    p2     INP    sx    VIN  sg13_lv_pmos w=1.65u   l=0.34u ng=11
xnx    p2     INN    sx    VIN  sg13_lv_pmos w=1.65u   l=0.34u ng=11
* The dummy gives p2 the rest of the drain area of the trim segments on p1.
* Without it the side with more drain area integrates onto more capacitance
* and the offset shrinks.
xdum   p2     VIN    VIN   VIN  sg13_lv_pmos w=4.2u    l=0.13u ng=28

* ---------------------------------------------------------------- latch
* Each cross-coupled PMOS sits in its own n-well tied to its source, so it
* conducts without waiting for p1 or p2 to overcome the body effect.
xlp1   x1     x2     p1   p1  sg13_lv_pmos w=2u l=0.13u ng=1
xlp2   x2     x1     p2   p2  sg13_lv_pmos w=2u l=0.13u ng=1
xln1   x1     x2     VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
xln2   x2     x1     VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1

* ---------------------------------------------------------------- reset
xrp1   p1     ckd    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrp2   p2     ckd    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrx1   x1     ckd    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrx2   x2     ckd    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---------------------------------------------------------------- SR latch
* The latch reads x1 and x2 through inverters that switch near 0.7 V. A
* decision near threshold holds both nodes together near 0.4 V for a while,
* and a NOR latch read directly would start to pull both of its outputs down.
xy1n   y1     x1     VSS  VSS sg13_lv_nmos w=0.15u l=0.5u  ng=1
xy1p   y1     x1     VIN  VIN sg13_lv_pmos w=1u    l=0.13u ng=1
xy2n   y2     x2     VSS  VSS sg13_lv_nmos w=0.15u l=0.5u  ng=1
xy2p   y2     x2     VIN  VIN sg13_lv_pmos w=1u    l=0.13u ng=1
xs1n   q      y2     sq   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1
xs2n   sq     qb     VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1
xs1p   q      y2     VIN  VIN sg13_lv_pmos w=0.3u  l=0.13u ng=1
xs2p   q      qb     VIN  VIN sg13_lv_pmos w=0.3u  l=0.13u ng=1
xs3n   qb     y1     sqb  VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1
xs4n   sqb    q      VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1
xs3p   qb     y1     VIN  VIN sg13_lv_pmos w=0.3u  l=0.13u ng=1
xs4p   qb     q      VIN  VIN sg13_lv_pmos w=0.3u  l=0.13u ng=1

* ---------------------------------------------------------------- output
xon    FIRE   qb     VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xop    FIRE   qb     VIN  VIN sg13_lv_pmos w=1u   l=0.13u ng=1
xdn    qd     q      VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdp    qd     q      VIN  VIN sg13_lv_pmos w=1u   l=0.13u ng=1

.ends comparator
