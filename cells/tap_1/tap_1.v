// ==============================================================================
//  tap_1.v  ·  well and substrate tie, no logic
// ==============================================================================
`timescale 1ns / 1ps
module tap_1 (VGND, VPWR);
    inout VGND;
    inout VPWR;
endmodule
