// ==============================================================================
//  twice.v  ·  one instance name used twice
// ==============================================================================

module twice (A, Y);
    input  A;
    output Y;
    wire   n;
    inv_4 first (.A(A), .Y(n));
    inv_4 first (.A(n), .Y(Y));
endmodule
