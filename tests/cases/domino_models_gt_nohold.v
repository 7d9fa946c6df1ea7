// -----------------------------------------------------------------------------
// domino_models_gt_nohold.v     Test case of tests/test_domino_models.py
// -----------------------------------------------------------------------------
// GT cell model without hold: the output follows the network while PRE is high

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module prelix__prestop2_gt_1 (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    input  wire PRE,
    input  wire EQIN,
    input  wire A1,
    input  wire A1_N,
    input  wire A0,
    input  wire B1,
    input  wire B1_N,
    input  wire B0_N,
    output wire GT
);

    // pull-down network from the dynamic node to VGND: & series, | parallel
    wire pull_down = EQIN & (A1 & B1_N | (A1 & B1 | A1_N & B1_N) & A0 & B0_N);

    assign GT = PRE & pull_down;

endmodule
`endcelldefine

`default_nettype wire
