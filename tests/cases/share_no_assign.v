// Test input for tests/test_share.py: a model with no assign for Y.
module dnand2_kp_4 (A, B, CLK, VGND, VNB, VPB, VPWR, Y);
    input  A;
    input  B;
    input  CLK;
    output Y;

    and gate (Y, CLK, A, B);
endmodule
