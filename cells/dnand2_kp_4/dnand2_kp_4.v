// ==============================================================================
//  dnand2_kp_4.v  ·  functional model of the footed domino AND2
// ==============================================================================
// Y follows CLK & A & B. Data inputs only rise while CLK is high and fall only
// while it is low, so the precharge phase shows here as Y = 0.
`timescale 1ns / 1ps
module dnand2_kp_4 (A, B, CLK, VGND, VNB, VPB, VPWR, Y);
    input  A;
    input  B;
    input  CLK;
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
    output Y;

    assign Y = CLK & A & B;
endmodule
