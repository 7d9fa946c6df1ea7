// -----------------------------------------------------------------------------
// domino_node.v     Domino node model for tests
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module domino_node (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB,
`endif
    input  wire D1,
    input  wire D2,
    input  wire D3,
    input  wire D4,
    input  wire EQIN,
    output wire OUT,
    input  wire PRE
);

    // The node's memory is not modelled, which matches the schematic as long
    // as the inputs only rise while PRE is high.
    assign OUT = PRE & EQIN & D1 & D2 & D3 & D4;

endmodule
`endcelldefine

`default_nettype wire
