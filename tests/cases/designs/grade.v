// ---------------------------------------------------------------------------
// grade.v  default library placed for report_dcalc
// ---------------------------------------------------------------------------
// Written by the SNAG project. The CI sample is placed exactly as in
// grade_ci.v. Each other cell of the default library is graded once (g_CELL),
// driven by support cells from primary inputs and loaded by four support-cell
// inputs on each output.
module grade (
    input  wire in_inv_1_a,
    input  wire in_buf_1_a,
    input  wire in_nand2_1_a,
    input  wire in_nand2_1_b,
    input  wire in_nand3b_1_a_n,
    input  wire in_nand3b_1_b,
    input  wire in_nand3b_1_c,
    input  wire in_ebufn_8_a,
    input  wire in_ebufn_8_te_b,
    input  wire in_mux2i_1_a0,
    input  wire in_mux2i_1_a1,
    input  wire in_mux2i_1_s,
    input  wire in_a2bb2o_4_a1_n,
    input  wire in_a2bb2o_4_a2_n,
    input  wire in_a2bb2o_4_b1,
    input  wire in_a2bb2o_4_b2,
    input  wire in_fa_1_a,
    input  wire in_fa_1_b,
    input  wire in_fa_1_cin,
    input  wire in_o311ai_2_a1,
    input  wire in_o311ai_2_a2,
    input  wire in_o311ai_2_a3,
    input  wire in_o311ai_2_b1,
    input  wire in_o311ai_2_c1,
    output wire bus
);

    wire inv_1_a, inv_1_y;
    wire buf_1_a, buf_1_x;
    wire nand2_1_a, nand2_1_b, nand2_1_y;
    wire nand3b_1_a_n, nand3b_1_b, nand3b_1_c, nand3b_1_y;
    wire ebufn_8_a, ebufn_8_te_b;
    wire mux2i_1_a0, mux2i_1_a1, mux2i_1_s, mux2i_1_y;
    wire a2bb2o_4_a1_n, a2bb2o_4_a2_n, a2bb2o_4_b1, a2bb2o_4_b2, a2bb2o_4_x;
    wire fa_1_a, fa_1_b, fa_1_cin, fa_1_cout, fa_1_sum;
    wire o311ai_2_a1, o311ai_2_a2, o311ai_2_a3, o311ai_2_b1, o311ai_2_c1, o311ai_2_y;

    // inv_1
    sky130_fd_sc_hd__buf_1    d_inv_1_a (.A(in_inv_1_a), .X(inv_1_a));
    sky130_fd_sc_hd__inv_1    g_inv_1   (.A(inv_1_a), .Y(inv_1_y));
    sky130_fd_sc_hd__inv_1    l_inv_1_0 (.A(inv_1_y), .Y());
    sky130_fd_sc_hd__inv_1    l_inv_1_1 (.A(inv_1_y), .Y());
    sky130_fd_sc_hd__buf_1    l_inv_1_2 (.A(inv_1_y), .X());
    sky130_fd_sc_hd__buf_1    l_inv_1_3 (.A(inv_1_y), .X());

    // buf_1
    sky130_fd_sc_hd__inv_1    d_buf_1_a (.A(in_buf_1_a), .Y(buf_1_a));
    sky130_fd_sc_hd__buf_1    g_buf_1   (.A(buf_1_a), .X(buf_1_x));
    sky130_fd_sc_hd__inv_1    l_buf_1_0 (.A(buf_1_x), .Y());
    sky130_fd_sc_hd__inv_1    l_buf_1_1 (.A(buf_1_x), .Y());
    sky130_fd_sc_hd__buf_1    l_buf_1_2 (.A(buf_1_x), .X());
    sky130_fd_sc_hd__buf_1    l_buf_1_3 (.A(buf_1_x), .X());

    // nand2_1
    sky130_fd_sc_hd__buf_1    d_nand2_1_a (.A(in_nand2_1_a), .X(nand2_1_a));
    sky130_fd_sc_hd__inv_1    d_nand2_1_b (.A(in_nand2_1_b), .Y(nand2_1_b));
    sky130_fd_sc_hd__nand2_1  g_nand2_1   (.A(nand2_1_a), .B(nand2_1_b), .Y(nand2_1_y));
    sky130_fd_sc_hd__inv_1    l_nand2_1_0 (.A(nand2_1_y), .Y());
    sky130_fd_sc_hd__inv_1    l_nand2_1_1 (.A(nand2_1_y), .Y());
    sky130_fd_sc_hd__buf_1    l_nand2_1_2 (.A(nand2_1_y), .X());
    sky130_fd_sc_hd__buf_1    l_nand2_1_3 (.A(nand2_1_y), .X());

    // nand3b_1
    sky130_fd_sc_hd__inv_1    d_nand3b_1_a_n (.A(in_nand3b_1_a_n), .Y(nand3b_1_a_n));
    sky130_fd_sc_hd__buf_1    d_nand3b_1_b   (.A(in_nand3b_1_b), .X(nand3b_1_b));
    sky130_fd_sc_hd__buf_1    d_nand3b_1_c   (.A(in_nand3b_1_c), .X(nand3b_1_c));
    sky130_fd_sc_hd__nand3b_1 g_nand3b_1     (.A_N(nand3b_1_a_n), .B(nand3b_1_b), .C(nand3b_1_c),
                                              .Y(nand3b_1_y));
    sky130_fd_sc_hd__inv_1    l_nand3b_1_0   (.A(nand3b_1_y), .Y());
    sky130_fd_sc_hd__inv_1    l_nand3b_1_1   (.A(nand3b_1_y), .Y());
    sky130_fd_sc_hd__buf_1    l_nand3b_1_2   (.A(nand3b_1_y), .X());
    sky130_fd_sc_hd__buf_1    l_nand3b_1_3   (.A(nand3b_1_y), .X());

    // ebufn_8 on a bus
    sky130_fd_sc_hd__buf_1    d_ebufn_8_a    (.A(in_ebufn_8_a), .X(ebufn_8_a));
    sky130_fd_sc_hd__inv_1    d_ebufn_8_te_b (.A(in_ebufn_8_te_b), .Y(ebufn_8_te_b));
    sky130_fd_sc_hd__ebufn_8  g_ebufn_8      (.A(ebufn_8_a), .TE_B(ebufn_8_te_b), .Z(bus));
    sky130_fd_sc_hd__inv_1    l_ebufn_8_0    (.A(bus), .Y());
    sky130_fd_sc_hd__inv_1    l_ebufn_8_1    (.A(bus), .Y());
    sky130_fd_sc_hd__inv_1    l_ebufn_8_2    (.A(bus), .Y());
    sky130_fd_sc_hd__buf_1    l_ebufn_8_3    (.A(bus), .X());
    sky130_fd_sc_hd__buf_1    l_ebufn_8_4    (.A(bus), .X());
    sky130_fd_sc_hd__buf_1    l_ebufn_8_5    (.A(bus), .X());

    // mux2i_1
    sky130_fd_sc_hd__buf_1    d_mux2i_1_a0 (.A(in_mux2i_1_a0), .X(mux2i_1_a0));
    sky130_fd_sc_hd__inv_1    d_mux2i_1_a1 (.A(in_mux2i_1_a1), .Y(mux2i_1_a1));
    sky130_fd_sc_hd__buf_1    d_mux2i_1_s  (.A(in_mux2i_1_s), .X(mux2i_1_s));
    sky130_fd_sc_hd__mux2i_1  g_mux2i_1    (.A0(mux2i_1_a0), .A1(mux2i_1_a1), .S(mux2i_1_s), .Y(mux2i_1_y));
    sky130_fd_sc_hd__inv_1    l_mux2i_1_0  (.A(mux2i_1_y), .Y());
    sky130_fd_sc_hd__inv_1    l_mux2i_1_1  (.A(mux2i_1_y), .Y());
    sky130_fd_sc_hd__buf_1    l_mux2i_1_2  (.A(mux2i_1_y), .X());
    sky130_fd_sc_hd__buf_1    l_mux2i_1_3  (.A(mux2i_1_y), .X());

    // a2bb2o_4
    sky130_fd_sc_hd__buf_1    d_a2bb2o_4_a1_n (.A(in_a2bb2o_4_a1_n), .X(a2bb2o_4_a1_n));
    sky130_fd_sc_hd__inv_1    d_a2bb2o_4_a2_n (.A(in_a2bb2o_4_a2_n), .Y(a2bb2o_4_a2_n));
    sky130_fd_sc_hd__buf_1    d_a2bb2o_4_b1   (.A(in_a2bb2o_4_b1), .X(a2bb2o_4_b1));
    sky130_fd_sc_hd__inv_1    d_a2bb2o_4_b2   (.A(in_a2bb2o_4_b2), .Y(a2bb2o_4_b2));
    sky130_fd_sc_hd__a2bb2o_4 g_a2bb2o_4      (.A1_N(a2bb2o_4_a1_n), .A2_N(a2bb2o_4_a2_n),
                                               .B1(a2bb2o_4_b1), .B2(a2bb2o_4_b2), .X(a2bb2o_4_x));
    sky130_fd_sc_hd__inv_1    l_a2bb2o_4_0    (.A(a2bb2o_4_x), .Y());
    sky130_fd_sc_hd__inv_1    l_a2bb2o_4_1    (.A(a2bb2o_4_x), .Y());
    sky130_fd_sc_hd__buf_1    l_a2bb2o_4_2    (.A(a2bb2o_4_x), .X());
    sky130_fd_sc_hd__buf_1    l_a2bb2o_4_3    (.A(a2bb2o_4_x), .X());

    // fa_1
    sky130_fd_sc_hd__buf_1    d_fa_1_a      (.A(in_fa_1_a), .X(fa_1_a));
    sky130_fd_sc_hd__inv_1    d_fa_1_b      (.A(in_fa_1_b), .Y(fa_1_b));
    sky130_fd_sc_hd__buf_1    d_fa_1_cin    (.A(in_fa_1_cin), .X(fa_1_cin));
    sky130_fd_sc_hd__fa_1     g_fa_1        (.A(fa_1_a), .B(fa_1_b), .CIN(fa_1_cin),
                                             .COUT(fa_1_cout), .SUM(fa_1_sum));
    sky130_fd_sc_hd__inv_1    l_fa_1_cout_0 (.A(fa_1_cout), .Y());
    sky130_fd_sc_hd__inv_1    l_fa_1_cout_1 (.A(fa_1_cout), .Y());
    sky130_fd_sc_hd__buf_1    l_fa_1_cout_2 (.A(fa_1_cout), .X());
    sky130_fd_sc_hd__buf_1    l_fa_1_cout_3 (.A(fa_1_cout), .X());
    sky130_fd_sc_hd__inv_1    l_fa_1_sum_0  (.A(fa_1_sum), .Y());
    sky130_fd_sc_hd__inv_1    l_fa_1_sum_1  (.A(fa_1_sum), .Y());
    sky130_fd_sc_hd__buf_1    l_fa_1_sum_2  (.A(fa_1_sum), .X());
    sky130_fd_sc_hd__buf_1    l_fa_1_sum_3  (.A(fa_1_sum), .X());

    // o311ai_2
    sky130_fd_sc_hd__buf_1    d_o311ai_2_a1 (.A(in_o311ai_2_a1), .X(o311ai_2_a1));
    sky130_fd_sc_hd__inv_1    d_o311ai_2_a2 (.A(in_o311ai_2_a2), .Y(o311ai_2_a2));
    sky130_fd_sc_hd__buf_1    d_o311ai_2_a3 (.A(in_o311ai_2_a3), .X(o311ai_2_a3));
    sky130_fd_sc_hd__inv_1    d_o311ai_2_b1 (.A(in_o311ai_2_b1), .Y(o311ai_2_b1));
    sky130_fd_sc_hd__buf_1    d_o311ai_2_c1 (.A(in_o311ai_2_c1), .X(o311ai_2_c1));
    sky130_fd_sc_hd__o311ai_2 g_o311ai_2    (.A1(o311ai_2_a1), .A2(o311ai_2_a2), .A3(o311ai_2_a3),
                                             .B1(o311ai_2_b1), .C1(o311ai_2_c1), .Y(o311ai_2_y));
    sky130_fd_sc_hd__inv_1    l_o311ai_2_0  (.A(o311ai_2_y), .Y());
    sky130_fd_sc_hd__inv_1    l_o311ai_2_1  (.A(o311ai_2_y), .Y());
    sky130_fd_sc_hd__buf_1    l_o311ai_2_2  (.A(o311ai_2_y), .X());
    sky130_fd_sc_hd__buf_1    l_o311ai_2_3  (.A(o311ai_2_y), .X());

endmodule
