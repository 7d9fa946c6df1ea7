// -----------------------------------------------------------------------------
// domino_models_unit_wrong.v     Test case of tests/test_domino_models.py
// -----------------------------------------------------------------------------
// Unit model with a wrong function: GT is A >= B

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

    // GT: EQIN & (a >= b), wrong
    wire pull_down_gt = EQIN & (a >= b);
    reg node_gt;
    always @* begin
        if (PRE === 1'b0)
            node_gt = 1'b1;
        else if (PRE === 1'b1) begin
            if (pull_down_gt === 1'b1)
                node_gt = 1'b0;
            else if (pull_down_gt !== 1'b0 && node_gt !== 1'b0)
                node_gt = 1'bx;
        end else
            node_gt = 1'bx;
    end
    not inverter_gt (GT, node_gt);

    // LT: EQIN & (a < b)
    wire pull_down_lt = EQIN & (a < b);
    reg node_lt;
    always @* begin
        if (PRE === 1'b0)
            node_lt = 1'b1;
        else if (PRE === 1'b1) begin
            if (pull_down_lt === 1'b1)
                node_lt = 1'b0;
            else if (pull_down_lt !== 1'b0 && node_lt !== 1'b0)
                node_lt = 1'bx;
        end else
            node_lt = 1'bx;
    end
    not inverter_lt (LT, node_lt);

    // EQOUT: EQIN & (a == b)
    wire pull_down_eqout = EQIN & (a == b);
    reg node_eqout;
    always @* begin
        if (PRE === 1'b0)
            node_eqout = 1'b1;
        else if (PRE === 1'b1) begin
            if (pull_down_eqout === 1'b1)
                node_eqout = 1'b0;
            else if (pull_down_eqout !== 1'b0 && node_eqout !== 1'b0)
                node_eqout = 1'bx;
        end else
            node_eqout = 1'bx;
    end
    not inverter_eqout (EQOUT, node_eqout);

endmodule
`endcelldefine

`default_nettype wire
