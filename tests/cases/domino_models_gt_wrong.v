// -----------------------------------------------------------------------------
// domino_models_gt_wrong.v     Test case of tests/test_domino_models.py
// -----------------------------------------------------------------------------
// GT cell model with a wrong function: the A1_N&B1_N branch is lost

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
    wire pull_down = EQIN & (A1 & B1_N | A1 & B1 & A0 & B0_N);

    // dynamic node: 1 precharged, 0 discharged
    reg node;

    always @* begin
        if (PRE === 1'b0)
            node = 1'b1;
        else if (PRE === 1'b1) begin
            if (pull_down === 1'b1)
                node = 1'b0;
            else if (pull_down !== 1'b0 && node !== 1'b0)
                node = 1'bx;
        end else
            node = 1'bx;
    end

    not output_inverter (GT, node);

endmodule
`endcelldefine

`default_nettype wire
