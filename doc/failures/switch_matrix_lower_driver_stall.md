# switch_matrix: lower-domain driver too weak to end phase A at ss_cold

In benches/rout.sp at ss_cold (schematic, signoff sim) the matrix stayed in phase A and R_out read 808 Ohm. The last stage of the lower-domain driver was an inverter supplied from VOUT, so its PMOS had only VOUT (about 0.52 V) of gate drive and took about 18 ns to lift the 960 um bottom PMOS gate to VOUT; OFFA never rose and PB never came. The upper-domain driver pulling the top NMOS gate down to VOUT was equally weak. The output devices were given full-swing gates (an NMOS pulling the PMOS gate up to VOUT, a PMOS pulling the NMOS gate down to VOUT), and the bottom PMOS was later replaced by a full-swing NMOS. After that and the fix of the upper-domain gate sense, rout at ss_cold switched every period and read 79.1 Ohm.
