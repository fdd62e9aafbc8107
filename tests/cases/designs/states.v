// ---------------------------------------------------------------------------
// states.v  per-state cells placed as in their tied paths
// ---------------------------------------------------------------------------
// Written by the SNAG project. a2bb2o_4 and fa_1 are graded once each. The
// input of the path arc (A1_N, A) is driven by buf_1 and inv_1 from a primary
// input and the output (X, SUM) is loaded by one nand2_1 with B high, as in
// the paths of path.v. The side inputs are driven, not tied, so report_dcalc
// gives every group at the slew and load of the path.
module states (
    input  wire in_a2bb2o_4_a1_n,
    input  wire in_a2bb2o_4_a2_n,
    input  wire in_a2bb2o_4_b1,
    input  wire in_a2bb2o_4_b2,
    input  wire in_fa_1_a,
    input  wire in_fa_1_b,
    input  wire in_fa_1_cin,
    output wire bus
);

    wire a2bb2o_4_a1, a2bb2o_4_a1_n, a2bb2o_4_a2_n, a2bb2o_4_b1, a2bb2o_4_b2, a2bb2o_4_x;
    wire fa_1_in, fa_1_a, fa_1_b, fa_1_cin, fa_1_cout, fa_1_sum;

    // a2bb2o_4
    sky130_fd_sc_hd__buf_1    d_a2bb2o_4_a1   (.A(in_a2bb2o_4_a1_n), .X(a2bb2o_4_a1));
    sky130_fd_sc_hd__inv_1    d_a2bb2o_4_a1_n (.A(a2bb2o_4_a1), .Y(a2bb2o_4_a1_n));
    sky130_fd_sc_hd__buf_1    d_a2bb2o_4_a2_n (.A(in_a2bb2o_4_a2_n), .X(a2bb2o_4_a2_n));
    sky130_fd_sc_hd__buf_1    d_a2bb2o_4_b1   (.A(in_a2bb2o_4_b1), .X(a2bb2o_4_b1));
    sky130_fd_sc_hd__buf_1    d_a2bb2o_4_b2   (.A(in_a2bb2o_4_b2), .X(a2bb2o_4_b2));
    sky130_fd_sc_hd__a2bb2o_4 g_a2bb2o_4      (.A1_N(a2bb2o_4_a1_n), .A2_N(a2bb2o_4_a2_n),
                                               .B1(a2bb2o_4_b1), .B2(a2bb2o_4_b2), .X(a2bb2o_4_x));
    sky130_fd_sc_hd__nand2_1  l_a2bb2o_4      (.A(a2bb2o_4_x), .B(1'b1), .Y());

    // fa_1, COUT on the bus
    sky130_fd_sc_hd__buf_1    d_fa_1_in     (.A(in_fa_1_a), .X(fa_1_in));
    sky130_fd_sc_hd__inv_1    d_fa_1_a      (.A(fa_1_in), .Y(fa_1_a));
    sky130_fd_sc_hd__buf_1    d_fa_1_b      (.A(in_fa_1_b), .X(fa_1_b));
    sky130_fd_sc_hd__buf_1    d_fa_1_cin    (.A(in_fa_1_cin), .X(fa_1_cin));
    sky130_fd_sc_hd__fa_1     g_fa_1        (.A(fa_1_a), .B(fa_1_b), .CIN(fa_1_cin),
                                             .COUT(fa_1_cout), .SUM(fa_1_sum));
    sky130_fd_sc_hd__nand2_1  l_fa_1_sum    (.A(fa_1_sum), .B(1'b1), .Y());
    sky130_fd_sc_hd__buf_1    l_fa_1_cout   (.A(fa_1_cout), .X(bus));

endmodule
