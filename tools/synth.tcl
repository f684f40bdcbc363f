# ----------------------------------------------------------------
# synth.tcl  controller synthesis on sg13g2_stdcell
# ----------------------------------------------------------------
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(LIBERTY)]} {
    set liberty $::env(LIBERTY)
} else {
    set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
}

# ---------------------------------------------------------------- read
read_liberty -lib $liberty
read_slang -D SYNTHESIS $root/rtl/controller.sv --top controller
hierarchy -check -top controller

# ---------------------------------------------------------------- generic synthesis
# The hierarchy is kept so that the instance and register names of the
# netlist match the scopes of the co-simulation's VCD.
synth -top controller
opt_clean -purge

# ---------------------------------------------------------------- map to the kit
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge

# ---------------------------------------------------------------- write
tee -o $root/build/controller.syn.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $root/build/controller.syn.v
