// ----------------------------------------------------------------
// routed_clock.v  clock and data behind buffers, as after routing
// ----------------------------------------------------------------
module controller (clk,
    data,
    rst_n,
    q_buffered,
    q_inverted);
  input clk;
  input data;
  input rst_n;
  output q_buffered;
  output q_inverted;

  wire clknet_0_clk;
  wire clknet_1_0__leaf_clk;
  wire clk_b;
  wire data_delayed;
  wire net1;
  wire q;

  sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
  sg13g2_buf_2 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
  sg13g2_inv_1 clock_inverter (.A(clknet_1_0__leaf_clk),
    .Y(clk_b));
  sg13g2_buf_1 input1 (.A(rst_n),
    .X(net1));
  sg13g2_dlygate4sd3_1 hold1 (.A(data),
    .X(data_delayed));
  sg13g2_dfrbpq_1 rising (.CLK(clknet_1_0__leaf_clk),
    .D(data_delayed),
    .Q(q),
    .RESET_B(net1));
  sg13g2_dfrbpq_1 falling (.CLK(clk_b),
    .D(data_delayed),
    .Q(q_inverted),
    .RESET_B(net1));
  sg13g2_buf_1 output2 (.A(q),
    .X(q_buffered));
endmodule
