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

* ---------------------------------------------------------------- observe bias
* No reference on the chip: the bias comes from a 12 um NMOS with its gate
* at OBSSEL, about 1 to 2 uA over the corners. With OBSSEL low xbo holds
* obs_bias at VIN, so both tails and the reference draw only leakage.
xbr    obs_bias OBSSEL   VSS      VSS sg13_lv_nmos w=0.15u l=12u  ng=1
xbd    obs_bias obs_bias VIN      VIN sg13_lv_pmos w=1u    l=1u   ng=1
xbo    obs_bias OBSSEL   VIN      VIN sg13_lv_pmos w=0.3u  l=0.13u ng=1

* ---------------------------------------------------------------- held-node followers
* Each held node sees one PMOS gate, about 10 fF, and no path to its pad.
* The PMOS pair keeps its tail in saturation at ss_cold, where the held
* nodes sit about 0.52 V below VIN. The long mirror sets the diode near
* the output level, which cancels most of the systematic offset. Feedback
* is taken at the pad, so the output switch's resistance stays out of the
* error and the pad settles with the loop and not through the switch.
* Both followers are identical, so the held nodes keep equal loads.
xntl   tail_now    obs_bias    VIN        VIN sg13_lv_pmos w=2u   l=1u    ng=2
xnin   mirror_now  HELD_NOW    tail_now   VIN sg13_lv_pmos w=4u   l=1u    ng=2
xnfb   drive_now   PAD_NOW     tail_now   VIN sg13_lv_pmos w=4u   l=1u    ng=2
xnmd   mirror_now  mirror_now  VSS        VSS sg13_lv_nmos w=0.3u l=4u    ng=1
xnmo   drive_now   mirror_now  VSS        VSS sg13_lv_nmos w=0.3u l=4u    ng=1
xnsn   drive_now   OBSSEL      PAD_NOW    VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xnsp   drive_now   obs_b       PAD_NOW    VIN sg13_lv_pmos w=2u   l=0.13u ng=1
xptl   tail_past   obs_bias    VIN        VIN sg13_lv_pmos w=2u   l=1u    ng=2
xpin   mirror_past HELD_PAST   tail_past  VIN sg13_lv_pmos w=4u   l=1u    ng=2
xpfb   drive_past  PAD_PAST    tail_past  VIN sg13_lv_pmos w=4u   l=1u    ng=2
xpmd   mirror_past mirror_past VSS        VSS sg13_lv_nmos w=0.3u l=4u    ng=1
xpmo   drive_past  mirror_past VSS        VSS sg13_lv_nmos w=0.3u l=4u    ng=1
xpsn   drive_past  OBSSEL      PAD_PAST   VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xpsp   drive_past  obs_b       PAD_PAST   VIN sg13_lv_pmos w=2u   l=0.13u ng=1

.ends test_mux
