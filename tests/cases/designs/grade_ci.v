// ---------------------------------------------------------------------------
// grade_ci.v  CI sample placed as in grade.v
// ---------------------------------------------------------------------------
// Written by the SNAG project. Each cell of the CI sample is graded once
// (g_CELL), driven by support cells from primary inputs and loaded by four
// support-cell inputs, or by six and the port bus for ebufn_8's Z. Grading
// times grade.v reduced to the graded cells, and this design is kept as the
// one that tests/cases/dcalc/tt.rpt was written from.
module grade_ci (
    input  wire in_inv_1_a,
    input  wire in_buf_1_a,
    input  wire in_nand2_1_a,
    input  wire in_nand2_1_b,
    input  wire in_nand3b_1_a_n,
    input  wire in_nand3b_1_b,
    input  wire in_nand3b_1_c,
    input  wire in_ebufn_8_a,
    input  wire in_ebufn_8_te_b,
    output wire bus
);

    wire inv_1_a, inv_1_y;
    wire buf_1_a, buf_1_x;
    wire nand2_1_a, nand2_1_b, nand2_1_y;
    wire nand3b_1_a_n, nand3b_1_b, nand3b_1_c, nand3b_1_y;
    wire ebufn_8_a, ebufn_8_te_b;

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

endmodule
