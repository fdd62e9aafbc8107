// ---------------------------------------------------------------------------
// path_ci.v  replayed paths of the CI cells
// ---------------------------------------------------------------------------
// One module per graded cell. The graded cell is the third of five stages,
// and its side inputs are tied so that the arc of the path is sensitised.

// nand3b_1 from A_N, B and C high
module path_nand3b_1 (path_in, path_out);
  input  path_in;
  output path_out;
  wire   n1, n2, n3, n4;

  sky130_fd_sc_hd__buf_1    s1 (.A(path_in), .X(n1));
  sky130_fd_sc_hd__inv_1    s2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__nand3b_1 s3 (.A_N(n2), .B(1'b1), .C(1'b1), .Y(n3));
  sky130_fd_sc_hd__nand2_1  s4 (.A(n3), .B(1'b1), .Y(n4));
  sky130_fd_sc_hd__buf_1    s5 (.A(n4), .X(path_out));
endmodule

// ebufn_8 from A, TE_B low
module path_ebufn_8 (path_in, path_out);
  input  path_in;
  output path_out;
  wire   n1, n2, n3, n4;

  sky130_fd_sc_hd__buf_1    s1 (.A(path_in), .X(n1));
  sky130_fd_sc_hd__inv_1    s2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__ebufn_8  s3 (.A(n2), .TE_B(1'b0), .Z(n3));
  sky130_fd_sc_hd__inv_1    s4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__buf_1    s5 (.A(n4), .X(path_out));
endmodule
