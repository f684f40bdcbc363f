* ----------------------------------------------------------------
* test_mux.spice  sampler input select and held-node pad access
* ----------------------------------------------------------------

.subckt test_mux VOUT PAD_NOW PAD_PAST IN_NOW IN_PAST HELD_NOW HELD_PAST TRIMSEL OBSSEL VIN VSS

* ---------------------------------------------------------------- select complements
xitn   trim_b TRIMSEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xitp   trim_b TRIMSEL VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
xion   obs_b  OBSSEL  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xiop   obs_b  OBSSEL  VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1

* ---------------------------------------------------------------- sampler inputs
* Pad and output paths use the same gate, so a trim made from the pads
* includes the pedestal of the path used in operation.
xnvn   VOUT     trim_b  IN_NOW  VSS sg13_lv_nmos w=2u l=0.13u ng=1
xnvp   VOUT     TRIMSEL IN_NOW  VIN sg13_lv_pmos w=4u l=0.13u ng=2
xnpn   PAD_NOW  TRIMSEL IN_NOW  VSS sg13_lv_nmos w=2u l=0.13u ng=1
xnpp   PAD_NOW  trim_b  IN_NOW  VIN sg13_lv_pmos w=4u l=0.13u ng=2
xpvn   VOUT     trim_b  IN_PAST VSS sg13_lv_nmos w=2u l=0.13u ng=1
xpvp   VOUT     TRIMSEL IN_PAST VIN sg13_lv_pmos w=4u l=0.13u ng=2
xppn   PAD_PAST TRIMSEL IN_PAST VSS sg13_lv_nmos w=2u l=0.13u ng=1
xppp   PAD_PAST trim_b  IN_PAST VIN sg13_lv_pmos w=4u l=0.13u ng=2

* ---------------------------------------------------------------- held-node T-switches
* The middle node is shunted to VOUT, not VSS, so the held-side devices see
* almost no drain-source voltage and gates driven about 0.6 V past off on both
* terminals. With the middle node at VSS their subthreshold current drew
* V_PAST down by about 0.3 mV a cycle at ff_hot. Observe mode shows levels only.
xhnn1  HELD_NOW  OBSSEL mid_now  VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xhnp1  HELD_NOW  obs_b  mid_now  VIN sg13_lv_pmos w=0.6u l=0.5u ng=1
xhnn2  mid_now   OBSSEL PAD_NOW  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xhnp2  mid_now   obs_b  PAD_NOW  VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
xhnsn  mid_now   obs_b  VOUT     VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xhnsp  mid_now   OBSSEL VOUT     VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
xhpn1  HELD_PAST OBSSEL mid_past VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xhpp1  HELD_PAST obs_b  mid_past VIN sg13_lv_pmos w=0.6u l=0.5u ng=1
xhpn2  mid_past  OBSSEL PAD_PAST VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xhpp2  mid_past  obs_b  PAD_PAST VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
xhpsn  mid_past  obs_b  VOUT     VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xhpsp  mid_past  OBSSEL VOUT     VIN sg13_lv_pmos w=0.6u l=0.13u ng=1

.ends test_mux
