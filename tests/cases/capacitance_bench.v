// ==============================================================================
//  capacitance_bench.v  ·  kit inv_2 driving dnand2_kp_4's A
// ==============================================================================

module capacitance_bench (in, b, clk, y);
  input  in;
  input  b;
  input  clk;
  output y;
  wire   a;

  sky130_fd_sc_hd__inv_2 driver   (.A(in), .Y(a));
  dnand2_kp_4            receiver (.A(a), .B(b), .CLK(clk), .Y(y));
endmodule
