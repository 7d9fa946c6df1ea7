// -----------------------------------------------------------------------------
// prestop_static.v     Pre-stop unit function for static mapping
// -----------------------------------------------------------------------------

`default_nettype none

// Evaluation function only. A static circuit has no precharge phase, so PRE
// takes no part in it.
module prestop_static (
    input  wire EQIN,
    input  wire A1,
    input  wire A0,
    input  wire B1,
    input  wire B0,
    output wire GT,
    output wire LT,
    output wire EQOUT
);

    wire upper_equal = (A1 & B1) | (~A1 & ~B1);
    wire lower_equal = (A0 & B0) | (~A0 & ~B0);

    assign GT    = EQIN & ((A1 & ~B1) | (upper_equal & A0 & ~B0));
    assign LT    = EQIN & ((~A1 & B1) | (upper_equal & ~A0 & B0));
    assign EQOUT = EQIN & upper_equal & lower_equal;

endmodule

`default_nettype wire
