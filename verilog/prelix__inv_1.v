// -----------------------------------------------------------------------------
// prelix__inv_1.v     Inverter model, Y = !A
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module prelix__inv_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB,
`endif
    input  wire A,
    output wire Y
);

    not inverter (Y, A);

endmodule
`endcelldefine

`default_nettype wire
