* ----------------------------------------------------------------
* sample_hold.spice  bottom-plate sampler on a MIM hold capacitor
* ----------------------------------------------------------------

.subckt sample_hold IN OUT CK SAMPLE VIN VSS

* ---------------------------------------------------------------- strobe hold-off
* SAMPLE falls only 0.3 ns after CK falls in operation. Its fall is stretched
* here by two long-channel inverters, so the clock gate below closes on the
* CK edge alone and the hold sequence runs exactly as on a plain clock.
xe1n   sd1    SAMPLE VSS  VSS sg13_lv_nmos w=0.15u l=2u  ng=1
xe1p   sd1    SAMPLE VIN  VIN sg13_lv_pmos w=0.3u  l=2u  ng=1
xe2n   sd2    sd1    VSS  VSS sg13_lv_nmos w=0.15u l=2u  ng=1
xe2p   sd2    sd1    VIN  VIN sg13_lv_pmos w=0.3u  l=2u  ng=1

* ---------------------------------------------------------------- clock gate
* ck1 is NOT(CK AND (SAMPLE OR sd2)). Without a strobe the chain below stays
* still, with the input switch open and the bottom plate grounded. The gates
* from here to the switches drive 3 to 6 fF of drawn wire each and are sized
* so that the hold sequence ends well before the comparator evaluates.
xg1n   ck1    CK     ga   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
xg2n   ga     SAMPLE VSS  VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1
xg3n   ga     sd2    VSS  VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1
xg1p   ck1    CK     VIN  VIN sg13_lv_pmos w=1u    l=0.13u ng=1
xg2p   ck1    SAMPLE gc   VIN sg13_lv_pmos w=0.75u l=0.13u ng=1
xg3p   gc     sd2    VIN  VIN sg13_lv_pmos w=0.75u l=0.13u ng=1

* ---------------------------------------------------------------- clock chain
xd2n   ck2    ck1    VSS  VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
xd2p   ck2    ck1    VIN  VIN sg13_lv_pmos w=0.75u l=0.13u ng=1
* The window path matches the input-switch path gate for gate, plus the
* NAND, so the plate is grounded again one gate after the switch opens.
xd3n   ck3    ck2    VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
xd3p   ck3    ck2    VIN  VIN sg13_lv_pmos w=1.25u l=0.13u ng=1
xd4n   ck4    ck3    VSS  VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
xd4p   ck4    ck3    VIN  VIN sg13_lv_pmos w=0.6u  l=0.13u ng=1

* ---------------------------------------------------------------- bottom-plate control
* bot_on falls one gate after ck1 rises and rises again once ck4 has fallen.
* The input switch opens inside this window.
xb1n   bot_on ck1    ba   VSS sg13_lv_nmos w=1u    l=0.13u ng=1
xb2n   ba     ck4    VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1
xb1p   bot_on ck1    VIN  VIN sg13_lv_pmos w=0.4u  l=0.13u ng=1
xb2p   bot_on ck4    VIN  VIN sg13_lv_pmos w=1u    l=0.13u ng=1

* ---------------------------------------------------------------- input switch control
xh1n   trk_b  ck2    VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
xh1p   trk_b  ck2    VIN  VIN sg13_lv_pmos w=1.25u l=0.13u ng=1
xh3n   trk    trk_b  VSS  VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
xh3p   trk    trk_b  VIN  VIN sg13_lv_pmos w=0.6u  l=0.13u ng=1

* ---------------------------------------------------------------- switches
* Channels of 0.3 um keep the subthreshold current of the open switch off the
* held node at ff_hot. The width settles the hold capacitor within half a
* cycle at ss_cold.
xs1n   IN     trk    OUT  VSS sg13_lv_nmos w=1.4u  l=0.2u ng=1
xs1p   IN     trk_b  OUT  VIN sg13_lv_pmos w=2.8u  l=0.2u ng=2
xs2    bot    bot_on VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1

* ---------------------------------------------------------------- hold capacitor
* 400 fF holds kT/C near 0.1 mV.
xch    OUT    bot    cap_cmim w=16.33u l=16.33u

.ends sample_hold
