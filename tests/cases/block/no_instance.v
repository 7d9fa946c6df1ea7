// -----------------------------------------------------------------------------
// no_instance.v     Module of wires and an assignment only
// -----------------------------------------------------------------------------

module no_instance (
    input  wire a,
    output wire y
);

    // prelix__inv_1 u_inv (.A(a), .Y(y));
    assign y = a;

endmodule
