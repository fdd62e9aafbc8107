// ---------------------------------------------------------------------------
// path.v  replayed paths of the default cells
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

// mux2i_1 from A0, S and A1 low
module path_mux2i_1 (path_in, path_out);
  input  path_in;
  output path_out;
  wire   n1, n2, n3, n4;

  sky130_fd_sc_hd__buf_1    s1 (.A(path_in), .X(n1));
  sky130_fd_sc_hd__inv_1    s2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__mux2i_1  s3 (.A0(n2), .A1(1'b0), .S(1'b0), .Y(n3));
  sky130_fd_sc_hd__nand2_1  s4 (.A(n3), .B(1'b1), .Y(n4));
  sky130_fd_sc_hd__buf_1    s5 (.A(n4), .X(path_out));
endmodule

// a2bb2o_4 from A1_N, A2_N, B1 and B2 low
module path_a2bb2o_4 (path_in, path_out);
  input  path_in;
  output path_out;
  wire   n1, n2, n3, n4;

  sky130_fd_sc_hd__buf_1    s1 (.A(path_in), .X(n1));
  sky130_fd_sc_hd__inv_1    s2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__a2bb2o_4 s3 (.A1_N(n2), .A2_N(1'b0), .B1(1'b0), .B2(1'b0), .X(n3));
  sky130_fd_sc_hd__nand2_1  s4 (.A(n3), .B(1'b1), .Y(n4));
  sky130_fd_sc_hd__buf_1    s5 (.A(n4), .X(path_out));
endmodule

// fa_1 from A to SUM, B and CIN low
module path_fa_1 (path_in, path_out);
  input  path_in;
  output path_out;
  wire   n1, n2, n3, n4;

  sky130_fd_sc_hd__buf_1    s1 (.A(path_in), .X(n1));
  sky130_fd_sc_hd__inv_1    s2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__fa_1     s3 (.A(n2), .B(1'b0), .CIN(1'b0), .COUT(), .SUM(n3));
  sky130_fd_sc_hd__nand2_1  s4 (.A(n3), .B(1'b1), .Y(n4));
  sky130_fd_sc_hd__buf_1    s5 (.A(n4), .X(path_out));
endmodule

// o311ai_2 from A1, A2 and A3 low, B1 and C1 high
module path_o311ai_2 (path_in, path_out);
  input  path_in;
  output path_out;
  wire   n1, n2, n3, n4;

  sky130_fd_sc_hd__buf_1    s1 (.A(path_in), .X(n1));
  sky130_fd_sc_hd__inv_1    s2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__o311ai_2 s3 (.A1(n2), .A2(1'b0), .A3(1'b0), .B1(1'b1), .C1(1'b1), .Y(n3));
  sky130_fd_sc_hd__nand2_1  s4 (.A(n3), .B(1'b1), .Y(n4));
  sky130_fd_sc_hd__buf_1    s5 (.A(n4), .X(path_out));
endmodule
