// -----------------------------------------------------------------------------
// prelix__fill_1.v     Filler cell model, no logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module prelix__fill_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);

endmodule
`endcelldefine

`default_nettype wire
