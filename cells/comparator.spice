* ----------------------------------------------------------------
* comparator.spice  PMOS-input StrongARM with width trim
* ----------------------------------------------------------------

.subckt comparator INP INN CK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FIRE VIN VSS

* ---------------------------------------------------------------- clock delay
* Evaluation starts about eight gate delays after CK falls, once both
* samplers have opened their input switches and restored their bottom plates.
xck1n  ckd1   CK     VSS  VSS sg13_lv_nmos w=0.3u   l=0.26u ng=1
xck1p  ckd1   CK     VIN  VIN sg13_lv_pmos w=0.6u   l=0.26u ng=1
xck2n  ckd2   ckd1   VSS  VSS sg13_lv_nmos w=0.3u   l=0.26u ng=1
xck2p  ckd2   ckd1   VIN  VIN sg13_lv_pmos w=0.6u   l=0.26u ng=1
xck3n  ckd3   ckd2   VSS  VSS sg13_lv_nmos w=0.3u   l=0.26u ng=1
xck3p  ckd3   ckd2   VIN  VIN sg13_lv_pmos w=0.6u   l=0.26u ng=1
xck4n  ckd    ckd3   VSS  VSS sg13_lv_nmos w=0.6u   l=0.13u ng=1
xck4p  ckd    ckd3   VIN  VIN sg13_lv_pmos w=1.2u   l=0.13u ng=1

* ---------------------------------------------------------------- tail
* Sized for a 4 ns decision at ss_cold. A weaker tail keeps the pair deeper in
* weak inversion but cannot charge p1 and p2 in time at 1.08 V and 0 C.
xtail  tail   ckd    VIN  VIN sg13_lv_pmos w=1u l=0.13u ng=1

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
* Each side is built from fingers of one width (2 um in the main devices,
* 0.34 um on INP and 0.25 um on INN in the trim segments), so every trim bit
* weighs exactly twice the bit below. With mixed finger widths bit 4
* outweighed bits 3 to 0 by about one step. INP is 1.44 times INN at the
* nominal code 10010, which sets the built-in offset. A set trim bit moves its
* segment from INN to INP. Every branch has a source switch of 0.6 times its
* width, so all see the same drop.
xswp   sp     VSS    tail VIN sg13_lv_pmos w=9.53u   l=0.13u ng=4
xinp   p1     INP    sp   VIN sg13_lv_pmos w=15.89u  l=0.13u ng=8
xswn   sn     VSS    tail VIN sg13_lv_pmos w=7.2u    l=0.13u ng=4
xinn   p2     INN    sn   VIN sg13_lv_pmos w=12u     l=0.13u ng=6
xswp4  sp4    trimb4 tail VIN sg13_lv_pmos w=3.264u  l=0.13u ng=16
xinp4  p1     INP    sp4  VIN sg13_lv_pmos w=5.44u   l=0.13u ng=16
xswn4  sn4    TRIM4  tail VIN sg13_lv_pmos w=2.4u    l=0.13u ng=16
xinn4  p2     INN    sn4  VIN sg13_lv_pmos w=4u      l=0.13u ng=16
xswp3  sp3    trimb3 tail VIN sg13_lv_pmos w=1.632u  l=0.13u ng=8
xinp3  p1     INP    sp3  VIN sg13_lv_pmos w=2.72u   l=0.13u ng=8
xswn3  sn3    TRIM3  tail VIN sg13_lv_pmos w=1.2u    l=0.13u ng=8
xinn3  p2     INN    sn3  VIN sg13_lv_pmos w=2u      l=0.13u ng=8
xswp2  sp2    trimb2 tail VIN sg13_lv_pmos w=0.816u  l=0.13u ng=4
xinp2  p1     INP    sp2  VIN sg13_lv_pmos w=1.36u   l=0.13u ng=4
xswn2  sn2    TRIM2  tail VIN sg13_lv_pmos w=0.6u    l=0.13u ng=4
xinn2  p2     INN    sn2  VIN sg13_lv_pmos w=1u      l=0.13u ng=4
xswp1  sp1    trimb1 tail VIN sg13_lv_pmos w=0.408u  l=0.13u ng=2
xinp1  p1     INP    sp1  VIN sg13_lv_pmos w=0.68u   l=0.13u ng=2
xswn1  sn1    TRIM1  tail VIN sg13_lv_pmos w=0.3u    l=0.13u ng=2
xinn1  p2     INN    sn1  VIN sg13_lv_pmos w=0.5u    l=0.13u ng=2
xswp0  sp0    trimb0 tail VIN sg13_lv_pmos w=0.204u  l=0.13u ng=1
xinp0  p1     INP    sp0  VIN sg13_lv_pmos w=0.34u   l=0.13u ng=1
xswn0  sn0    TRIM0  tail VIN sg13_lv_pmos w=0.15u   l=0.13u ng=1
xinn0  p2     INN    sn0  VIN sg13_lv_pmos w=0.25u   l=0.13u ng=1
* The dummy evens the drain capacitance of p2 with that of p1; without it the
* wider side also integrates onto more capacitance and the offset collapses.
xdum   p2     VIN    VIN  VIN sg13_lv_pmos w=6.68u   l=0.13u ng=3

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
* NOR latch; x2 wins when INP - INN exceeds the built-in offset.
xs1n   q      x1     VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xs2n   q      qb     VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xs1p   sq     x1     VIN  VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
xs2p   q      qb     sq   VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
xs3n   qb     x2     VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xs4n   qb     q      VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xs3p   sqb    x2     VIN  VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
xs4p   qb     q      sqb  VIN sg13_lv_pmos w=0.6u l=0.13u ng=1

* ---------------------------------------------------------------- output
xon    FIRE   qb     VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xop    FIRE   qb     VIN  VIN sg13_lv_pmos w=1u   l=0.13u ng=1
xdn    qd     q      VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdp    qd     q      VIN  VIN sg13_lv_pmos w=1u   l=0.13u ng=1

.ends comparator
