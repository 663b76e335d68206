// Test input for tests/test_share.py: ~ and ! with parentheses and a comment.
module dnand2_kp_4 (A, B, CLK, VGND, VNB, VPB, VPWR, Y);
    input  A;
    input  B;
    input  CLK;
    output Y;

    /* Y rises with A alone: assign Y = 0; */
    assign Y = CLK & ~(~A | !(B | ~B));
endmodule
