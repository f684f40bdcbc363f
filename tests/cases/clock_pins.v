// ----------------------------------------------------------------
// clock_pins.v  small netlist with gated and inverted clocks
// ----------------------------------------------------------------
module controller (clk, enable, data, q_plain, q_gated, q_falling);
  input clk;
  input enable;
  input data;
  output q_plain;
  output q_gated;
  output q_falling;
  wire gated;
  wire clk_b;

  sg13g2_lgcp_1 gate (
    .CLK(clk),
    .GATE(enable),
    .GCLK(gated)
  );
  sg13g2_inv_1 clock_inverter (
    .A(clk),
    .Y(clk_b)
  );
  sg13g2_dfrbpq_1 plain (
    .CLK(clk),
    .D(data),
    .Q(q_plain),
    .RESET_B(enable)
  );
  sg13g2_dfrbpq_1 behind_gate (
    .CLK(gated),
    .D(data),
    .Q(q_gated),
    .RESET_B(enable)
  );
  sg13g2_dfrbpq_1 falling (
    .CLK(clk_b),
    .D(data),
    .Q(q_falling),
    .RESET_B(enable)
  );
endmodule
