* ----------------------------------------------------------------
* sample_hold.spice  bottom-plate sampler on a MIM hold capacitor
* ----------------------------------------------------------------

.subckt sample_hold IN OUT CK SAMPLE VIN VSS

* ---------------------------------------------------------------- clock chain
xd1n   ck1    CK     VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xd1p   ck1    CK     VIN  VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
xd2n   ck2    ck1    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xd2p   ck2    ck1    VIN  VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
* Long channels stretch the bottom-plate window past the input switch edge.
xd3n   ck3    ck2    VSS  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1
xd3p   ck3    ck2    VIN  VIN sg13_lv_pmos w=0.6u l=0.26u ng=1
xd4n   ck4    ck3    VSS  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1
xd4p   ck4    ck3    VIN  VIN sg13_lv_pmos w=0.6u l=0.26u ng=1

* ---------------------------------------------------------------- bottom-plate control
* bot_on falls one gate after CK falls and rises about five gates later, only
* on a sampling edge. The input switch opens inside this window.
xg1n   bot_on ck1    ga   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xg2n   ga     ck4    gb   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xg3n   gb     SAMPLE VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xg1p   bot_on ck1    VIN  VIN sg13_lv_pmos w=0.4u l=0.13u ng=1
xg2p   bot_on ck4    VIN  VIN sg13_lv_pmos w=0.4u l=0.13u ng=1
xg3p   bot_on SAMPLE VIN  VIN sg13_lv_pmos w=0.4u l=0.13u ng=1

* ---------------------------------------------------------------- input switch control
xh1n   trk_b  ck2    ha   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xh2n   ha     SAMPLE VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xh1p   trk_b  ck2    VIN  VIN sg13_lv_pmos w=0.4u l=0.13u ng=1
xh2p   trk_b  SAMPLE VIN  VIN sg13_lv_pmos w=0.4u l=0.13u ng=1
xh3n   trk    trk_b  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xh3p   trk    trk_b  VIN  VIN sg13_lv_pmos w=0.6u l=0.13u ng=1

* ---------------------------------------------------------------- switches
* Channels of 0.3 um keep the subthreshold current of the open switch off the
* held node at ff_hot. The width settles the hold capacitor within half a
* cycle at ss_cold.
xs1n   IN     trk    OUT  VSS sg13_lv_nmos w=2u   l=0.3u ng=1
xs1p   IN     trk_b  OUT  VIN sg13_lv_pmos w=4u   l=0.3u ng=2
xs2    bot    bot_on VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1

* ---------------------------------------------------------------- hold capacitor
* 400 fF holds kT/C near 0.1 mV and halves the comparator kickback of 200 fF.
xch    OUT    bot    cap_cmim w=16.33u l=16.33u
xcpb   bot    VSS    cparasitic c=1.87f

.ends sample_hold
