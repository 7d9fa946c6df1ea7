// -----------------------------------------------------------------------------
// prelix_block.v     4-bit magnitude comparator of release-1 cells
// -----------------------------------------------------------------------------

module prelix_block (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       gt,
    output wire       eq,
    output wire       lt,
    output wire       ge,
    output wire [1:0] id
);

    wire [3:0] a_n, b_n, bit_gt, bit_lt, bit_eq;
    wire       gt2_n, gt1_n, eq3_n, eq2_n;
    wire       top_gt, mid_gt, low_gt, last_gt, eq32_n, low_gt_n, eq10_n;
    wire       high_n, rest_n, gt_int, eq_int, lt_int;

    // Bit compare
    prelix__inv_1   u_an0  (.A(a[0]),      .Y(a_n[0]));
    prelix__inv_1   u_bn0  (.A(b[0]),      .Y(b_n[0]));
    prelix__nor2_1  u_gt0  (.A(a_n[0]),    .B(b[0]),      .Y(bit_gt[0]));
    prelix__nor2_1  u_lt0  (.A(a[0]),      .B(b_n[0]),    .Y(bit_lt[0]));
    prelix__nor2_1  u_eq0  (.A(bit_gt[0]), .B(bit_lt[0]), .Y(bit_eq[0]));
    prelix__inv_1   u_an1  (.A(a[1]),      .Y(a_n[1]));
    prelix__inv_1   u_bn1  (.A(b[1]),      .Y(b_n[1]));
    prelix__nor2_1  u_gt1  (.A(a_n[1]),    .B(b[1]),      .Y(bit_gt[1]));
    prelix__nor2_1  u_lt1  (.A(a[1]),      .B(b_n[1]),    .Y(bit_lt[1]));
    prelix__nor2_1  u_eq1  (.A(bit_gt[1]), .B(bit_lt[1]), .Y(bit_eq[1]));
    prelix__inv_1   u_an2  (.A(a[2]),      .Y(a_n[2]));
    prelix__inv_1   u_bn2  (.A(b[2]),      .Y(b_n[2]));
    prelix__nor2_1  u_gt2  (.A(a_n[2]),    .B(b[2]),      .Y(bit_gt[2]));
    prelix__nor2_1  u_lt2  (.A(a[2]),      .B(b_n[2]),    .Y(bit_lt[2]));
    prelix__nor2_1  u_eq2  (.A(bit_gt[2]), .B(bit_lt[2]), .Y(bit_eq[2]));
    prelix__inv_1   u_an3  (.A(a[3]),      .Y(a_n[3]));
    prelix__inv_1   u_bn3  (.A(b[3]),      .Y(b_n[3]));
    prelix__nor2_1  u_gt3  (.A(a_n[3]),    .B(b[3]),      .Y(bit_gt[3]));
    prelix__nor2_1  u_lt3  (.A(a[3]),      .B(b_n[3]),    .Y(bit_lt[3]));
    prelix__nor2_1  u_eq3  (.A(bit_gt[3]), .B(bit_lt[3]), .Y(bit_eq[3]));

    // Greater than, most significant bit first
    prelix__inv_1   u_gt2n   (.A(bit_gt[2]), .Y(gt2_n));
    prelix__inv_1   u_gt1n   (.A(bit_gt[1]), .Y(gt1_n));
    prelix__inv_1   u_eq3n   (.A(bit_eq[3]), .Y(eq3_n));
    prelix__inv_1   u_eq2n   (.A(bit_eq[2]), .Y(eq2_n));
    prelix__nor2_1  u_mid    (.A(eq3_n),     .B(gt2_n),     .Y(mid_gt));
    prelix__nor3_1  u_low    (.A(eq3_n),     .B(eq2_n),     .C(gt1_n), .Y(low_gt));
    prelix__nand2_1 u_eq32   (.A(bit_eq[3]), .B(bit_eq[2]), .Y(eq32_n));
    prelix__nand2_1 u_lastn  (.A(bit_eq[1]), .B(bit_gt[0]), .Y(low_gt_n));
    prelix__nor2_1  u_last   (.A(eq32_n),    .B(low_gt_n),  .Y(last_gt));
    prelix__nor2_1  u_high   (.A(bit_gt[3]), .B(mid_gt),    .Y(high_n));
    prelix__nor2_1  u_rest   (.A(low_gt),    .B(last_gt),   .Y(rest_n));
    prelix__nand2_1 u_gt     (.A(high_n),    .B(rest_n),    .Y(gt_int));

    // Equal and less than
    prelix__nand2_1 u_eq10   (.A(bit_eq[1]), .B(bit_eq[0]), .Y(eq10_n));
    prelix__nor2_1  u_eq     (.A(eq32_n),    .B(eq10_n),    .Y(eq_int));
    prelix__nor2_1  u_lt     (.A(gt_int),    .B(eq_int),    .Y(lt_int));

    // Output drivers
    prelix__buf_2   u_gtbuf  (.A(gt_int), .X(gt));
    prelix__buf_2   u_eqbuf  (.A(eq_int), .X(eq));
    prelix__buf_2   u_ltbuf  (.A(lt_int), .X(lt));
    prelix__inv_2   u_ge     (.A(lt_int), .Y(ge));

    // Block identity, 2'b10
    prelix__conb_1  u_id     (.HI(id[1]), .LO(id[0]));

endmodule
