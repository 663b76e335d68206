// Test input for tests/test_share.py: an operator the share bench cannot read.
module dnand2_kp_4 (A, B, CLK, VGND, VNB, VPB, VPWR, Y);
    input  A;
    input  B;
    input  CLK;
    output Y;

    assign Y = CLK & (A ^ B);
endmodule
