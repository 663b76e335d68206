// ==============================================================================
//  carry4.v  ·  4-bit domino carry chain of usdyn cells
// ==============================================================================
// Each carry is c(i+1) = CLK & (g(i) | p(i) & c(i)), with g = a&b from dnand2,
// p = a|b from dnor2, and conb_1's HI on the dao22 A2 input. Bits 1 and 3 take
// the NTP twins of dnand2 and dnor2.

module carry4 (CLK, a, b, c0, c);
    input        CLK;
    input  [3:0] a;
    input  [3:0] b;
    input        c0;
    output [3:0] c;

    wire       clock, high, low;
    wire [3:0] a_n, a_b, b_n, b_b, g, p, y, y_n;
    wire       c0_n, c0_b;

    // --------------------------------------------------------------------------
    //  Clock driver and tie
    // --------------------------------------------------------------------------
    buf_16 clock_driver (.A(CLK), .X(clock));
    conb_1 tie (.HI(high), .LO(low));

    // --------------------------------------------------------------------------
    //  Input buffers
    // --------------------------------------------------------------------------
    inv_4 c0_first  (.A(c0),   .Y(c0_n));
    inv_4 c0_second (.A(c0_n), .Y(c0_b));
    inv_4 a0_first  (.A(a[0]),   .Y(a_n[0]));
    inv_4 a0_second (.A(a_n[0]), .Y(a_b[0]));
    inv_4 b0_first  (.A(b[0]),   .Y(b_n[0]));
    inv_4 b0_second (.A(b_n[0]), .Y(b_b[0]));
    inv_4 a1_first  (.A(a[1]),   .Y(a_n[1]));
    inv_4 a1_second (.A(a_n[1]), .Y(a_b[1]));
    inv_4 b1_first  (.A(b[1]),   .Y(b_n[1]));
    inv_4 b1_second (.A(b_n[1]), .Y(b_b[1]));
    inv_4 a2_first  (.A(a[2]),   .Y(a_n[2]));
    inv_4 a2_second (.A(a_n[2]), .Y(a_b[2]));
    inv_4 b2_first  (.A(b[2]),   .Y(b_n[2]));
    inv_4 b2_second (.A(b_n[2]), .Y(b_b[2]));
    inv_4 a3_first  (.A(a[3]),   .Y(a_n[3]));
    inv_4 a3_second (.A(a_n[3]), .Y(a_b[3]));
    inv_4 b3_first  (.A(b[3]),   .Y(b_n[3]));
    inv_4 b3_second (.A(b_n[3]), .Y(b_b[3]));

    // --------------------------------------------------------------------------
    //  Generate, propagate and carry
    // --------------------------------------------------------------------------
    dnand2_kp_4  generate0  (.CLK(clock), .A(a_b[0]), .B(b_b[0]), .Y(g[0]));
    dnor2_kp_4   propagate0 (.CLK(clock), .A(a_b[0]), .B(b_b[0]), .Y(p[0]));
    dao22_kp_4   carry0     (.CLK(clock), .A1(g[0]), .A2(high), .B1(p[0]), .B2(c0_b), .Y(y[0]));
    dnand2_ntp_4 generate1  (.CLK(clock), .A(a_b[1]), .B(b_b[1]), .Y(g[1]));
    dnor2_ntp_4  propagate1 (.CLK(clock), .A(a_b[1]), .B(b_b[1]), .Y(p[1]));
    dao22_kp_4   carry1     (.CLK(clock), .A1(g[1]), .A2(high), .B1(p[1]), .B2(y[0]), .Y(y[1]));
    dnand2_kp_4  generate2  (.CLK(clock), .A(a_b[2]), .B(b_b[2]), .Y(g[2]));
    dnor2_kp_4   propagate2 (.CLK(clock), .A(a_b[2]), .B(b_b[2]), .Y(p[2]));
    dao22_kp_4   carry2     (.CLK(clock), .A1(g[2]), .A2(high), .B1(p[2]), .B2(y[1]), .Y(y[2]));
    dnand2_ntp_4 generate3  (.CLK(clock), .A(a_b[3]), .B(b_b[3]), .Y(g[3]));
    dnor2_ntp_4  propagate3 (.CLK(clock), .A(a_b[3]), .B(b_b[3]), .Y(p[3]));
    dao22_kp_4   carry3     (.CLK(clock), .A1(g[3]), .A2(high), .B1(p[3]), .B2(y[2]), .Y(y[3]));

    // --------------------------------------------------------------------------
    //  Output drivers
    // --------------------------------------------------------------------------
    inv_8 out0_first  (.A(y[0]),   .Y(y_n[0]));
    inv_8 out0_second (.A(y_n[0]), .Y(c[0]));
    inv_8 out1_first  (.A(y[1]),   .Y(y_n[1]));
    inv_8 out1_second (.A(y_n[1]), .Y(c[1]));
    inv_8 out2_first  (.A(y[2]),   .Y(y_n[2]));
    inv_8 out2_second (.A(y_n[2]), .Y(c[2]));
    inv_8 out3_first  (.A(y[3]),   .Y(y_n[3]));
    inv_8 out3_second (.A(y_n[3]), .Y(c[3]));
endmodule
