// -----------------------------------------------------------------------------
// prelix__nand2_1.v     NAND2 model, Y = !(A & B)
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module prelix__nand2_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB,
`endif
    input  wire A,
    input  wire B,
    output wire Y
);

    nand nand2 (Y, A, B);

endmodule
`endcelldefine

`default_nettype wire
