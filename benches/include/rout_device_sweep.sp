* rout_device_sweep.sp  one-switch Ron and gate capacitance
* ----------------------------------------------------------------
* rout_device_sweep.sp  one-switch Ron and gate capacitance
* ----------------------------------------------------------------
* Run by hand from a scratch folder holding the kit's .spiceinit:
*   PDK=ihp-sg13g2 ngspice -b rout_device_sweep.sp
* The .lib lines select ss_cold; swap mos_ss for mos_tt or mos_ff.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp 0

.param vin  = 1.08
.param vout = {0.46*vin}
.param wdev = 10u
.param ldev = 0.13u
.param ndev = 2
.param vds  = 10m

* ---------------------------------------------------------------- bias
Vin   in   0  {vin}
Vout  out  0  {vout}

* half-drive NMOS, source at VOUT, body at VSS
Vgn   gn   0  {vin} ac 1
Vdn   dn   0  {vout+vds}
Xnh   dn  gn out 0 sg13_lv_nmos w={wdev} l={ldev} ng={ndev}

* half-drive PMOS, source and well at VOUT
Vgp   gp   0  0 ac 1
Vdp   dp   0  {vout-vds}
Xph   dp  gp out out sg13_lv_pmos w={wdev} l={ldev} ng={ndev}

* full-drive NMOS to VSS
Vgf   gf   0  {vin} ac 1
Vdf   df   0  {vds}
Xnf   df  gf  0  0 sg13_lv_nmos w={wdev} l={ldev} ng={ndev}

* full-drive PMOS from VIN
Vgq   gq   0  0 ac 1
Vdq   dq   0  {vin-vds}
Xpf   dq  gq in in sg13_lv_pmos w={wdev} l={ldev} ng={ndev}

.control
op
let r_nh = 10m/abs(i(Vdn))
let r_ph = 10m/abs(i(Vdp))
let r_nf = 10m/abs(i(Vdf))
let r_pf = 10m/abs(i(Vdq))
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let wum = 10
let c_nh = abs(imag(i(Vgn)))/w
let c_ph = abs(imag(i(Vgp)))/w
let c_nf = abs(imag(i(Vgf)))/w
let c_pf = abs(imag(i(Vgq)))/w

* Ron in ohm, Ron x W in ohm um, Cg / W in fF/um, Ron x Cg in ps
foreach kind nh ph nf pf
  let ron = op1.r_$kind
  let ronw = ron*wum
  let cgw = real(c_$kind)*1e15/wum
  let ronc = ron*real(c_$kind)*1e12
  echo "$kind  ron = $&ron  ron_w = $&ronw  cg_w = $&cgw  ron_cg = $&ronc"
end
.endc
.end
