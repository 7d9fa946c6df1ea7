// -----------------------------------------------------------------------------
// prelix__tap_1.v     Well-tie cell model, no logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module prelix__tap_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND
`endif
);

endmodule
`endcelldefine

`default_nettype wire
