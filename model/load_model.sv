// ----------------------------------------------------------------
// load_model.sv  current sink on the output
// ----------------------------------------------------------------
`timescale 1ns/1ps

module load_model #(
    parameter real SINK_OFFSET = 1.0,
    parameter real SINK_SLOPE  = 0.0,
    parameter real V_KNEE      = 0.1
) (
    input  real iload,
    input  real vout,
    output real current
);
    // iload is the sink's nominal current. Above V_KNEE the sink draws it
    // scaled by a line in VOUT, fitted to the transistor sink, and below V_KNEE
    // it falls to zero like a resistor, so a start from 0 V draws no charge
    // from an empty output.
    real saturated;

    assign saturated = iload * (SINK_OFFSET + SINK_SLOPE * vout);
    assign current   = (vout >= V_KNEE) ? saturated : ((vout > 0.0) ? saturated * vout / V_KNEE : 0.0);
endmodule
