// -----------------------------------------------------------------------------
// domino_models_unit_nohold.v     Test case of tests/test_domino_models.py
// -----------------------------------------------------------------------------
// Unit model without hold: outputs follow the comparison while PRE is high

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module prelix__prestop2_1 (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    input  wire PRE,
    input  wire EQIN,
    input  wire A1,
    input  wire A0,
    input  wire B1,
    input  wire B0,
    output wire GT,
    output wire LT,
    output wire EQOUT
);

    wire [1:0] a = {A1, A0};
    wire [1:0] b = {B1, B0};

    assign GT    = PRE & EQIN & (a > b);
    assign LT    = PRE & EQIN & (a < b);
    assign EQOUT = PRE & EQIN & (a == b);

endmodule
`endcelldefine

`default_nettype wire
