// ==============================================================================
//  fill_1.v  ·  one-site filler, no logic
// ==============================================================================
`timescale 1ns / 1ps
module fill_1 (VGND, VNB, VPB, VPWR);
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
endmodule
