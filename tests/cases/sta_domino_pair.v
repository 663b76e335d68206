// ==============================================================================
//  sta_domino_pair.v  ·  dnand2_kp_4's Y into dao22_kp_4's A1
// ==============================================================================

module sta_domino_pair (a, b, clk, a2, b1, b2, y);
  input  a;
  input  b;
  input  clk;
  input  a2;
  input  b1;
  input  b2;
  output y;
  wire   stage;

  dnand2_kp_4 first  (.A(a), .B(b), .CLK(clk), .Y(stage));
  dao22_kp_4  second (.A1(stage), .A2(a2), .B1(b1), .B2(b2), .CLK(clk), .Y(y));
endmodule
