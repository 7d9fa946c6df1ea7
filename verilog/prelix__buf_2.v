// -----------------------------------------------------------------------------
// prelix__buf_2.v     Buffer model, X = A
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module prelix__buf_2 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB,
`endif
    input  wire A,
    output wire X
);

    buf buffer (X, A);

endmodule
`endcelldefine

`default_nettype wire
