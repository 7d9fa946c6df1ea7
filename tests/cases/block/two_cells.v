// -----------------------------------------------------------------------------
// two_cells.v     Two-cell netlist for the block input checks
// -----------------------------------------------------------------------------

module two_cells (
    input  wire a,
    input  wire b,
    output wire y
);

    wire a_n;

    /* prelix__nor3_1 u_old (.A(a), .B(b), .C(a), .Y(y)); */
    prelix__inv_1   u_inv  (.A(a),   .Y(a_n));
    prelix__nand2_1 u_nand (.A(a_n), .B(b), .Y(y));

endmodule
