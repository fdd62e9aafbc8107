// ---------------------------------------------------------------------------
// path_te_b.v  path through the enable of ebufn_8
// ---------------------------------------------------------------------------
// OpenSTA 3.1 writes no deck for a path through TE_B, so the replay of this
// path must fail.

module path_ebufn_8 (path_in, path_out);
  input  path_in;
  output path_out;
  wire   n1, n2, n3, n4;

  sky130_fd_sc_hd__buf_1    s1 (.A(path_in), .X(n1));
  sky130_fd_sc_hd__inv_1    s2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__ebufn_8  s3 (.A(1'b1), .TE_B(n2), .Z(n3));
  sky130_fd_sc_hd__inv_1    s4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__buf_1    s5 (.A(n4), .X(path_out));
endmodule
