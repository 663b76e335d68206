// ==============================================================================
//  positional_ports.v  ·  an instance with ports by position
// ==============================================================================

module positional (A, Y);
    input  A;
    output Y;
    wire   n;
    inv_4 first (A, n);
    inv_4 second (.A(n), .Y(Y));
endmodule
