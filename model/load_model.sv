// ----------------------------------------------------------------
// load_model.sv  current sink on the output
// ----------------------------------------------------------------
`timescale 1ns/1ps

module load_model #(
    parameter real V_KNEE = 0.1
) (
    input  real iload,
    input  real vout,
    output real current
);
    // Below V_KNEE the mirror sink leaves saturation, modelled as a
    // resistor, so a start from 0 V draws no charge from an empty output.
    assign current = (vout >= V_KNEE) ? iload : ((vout > 0.0) ? iload * vout / V_KNEE : 0.0);
endmodule
