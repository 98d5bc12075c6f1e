module small (a, b, c, d, e, select, x, y, z);
  input a, b, c, d, e, select;
  output x, y, z;
  wire both, left, right, parity, deselect, picked, kept, first, second, either;

  // parity from four gates
  sky130_fd_sc_hdll__nand2_1 g1 (.A(a), .B(b), .Y(both));
  sky130_fd_sc_hdll__nand2_1 g2 (.A(a), .B(both), .Y(left));
  sky130_fd_sc_hdll__nand2_1 g3 (.A(b), .B(both), .Y(right));
  sky130_fd_sc_hdll__nand2_1 g4 (.A(left), .B(right), .Y(parity));

  // 2:1 mux
  sky130_fd_sc_hdll__nand2_1 g5 (.A(select), .B(select), .Y(deselect));
  sky130_fd_sc_hdll__nand2_1 g6 (.A(select), .B(parity), .Y(picked));
  sky130_fd_sc_hdll__nand2_1 g7 (.A(deselect), .B(c), .Y(kept));
  sky130_fd_sc_hdll__nand2_1 g8 (.A(picked), .B(kept), .Y(x));

  // and-or-invert
  sky130_fd_sc_hdll__nand2_1 g9 (.A(a), .B(d), .Y(first));
  sky130_fd_sc_hdll__nand2_1 g10 (.A(c), .B(e), .Y(second));
  sky130_fd_sc_hdll__nand2_1 g11 (.A(first), .B(second), .Y(either));
  sky130_fd_sc_hdll__nand2_1 g12 (.A(either), .B(either), .Y(y));

  assign z = x;
endmodule
