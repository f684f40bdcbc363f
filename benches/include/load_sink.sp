* ----------------------------------------------------------------
* load_sink.sp  cascode NMOS mirror sink on the output
* ----------------------------------------------------------------
* Takes iload from node sink at any output level from about 0.3 V up.
* Every device scales with iload, so each load sees the same current
* density, and R_CAS sets the cascode bias 80 mV above the mirror gate.
* A plain 1:1 mirror took 69 uA for a 50 uA reference at ff_hot and
* 0.47 VIN, through channel-length modulation of its output device.
.param sink_scale = {max(iload, 1u)/50u}

IREF   0     casg  {iload}
RCAS   casg  mref  {0.08/max(iload, 1n)}

* reference branch
XMCREF mref  casg  xref 0 sg13_lv_nmos w={160u*sink_scale} l=2u ng=8
XMBREF xref  mref  0    0 sg13_lv_nmos w={20u*sink_scale}  l=2u ng=8

* output branch
XMCOUT sink  casg  xout 0 sg13_lv_nmos w={160u*sink_scale} l=2u ng=8
XMBOUT xout  mref  0    0 sg13_lv_nmos w={20u*sink_scale}  l=2u ng=8
