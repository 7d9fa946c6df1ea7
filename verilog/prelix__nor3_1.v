// -----------------------------------------------------------------------------
// prelix__nor3_1.v     NOR3 model, Y = !(A | B | C)
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module prelix__nor3_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB,
`endif
    input  wire A,
    input  wire B,
    input  wire C,
    output wire Y
);

    nor nor3 (Y, A, B, C);

endmodule
`endcelldefine

`default_nettype wire
