module xor_unknown_cell (A, B, X);
  input A;
  input B;
  output X;

  sg13g2_xnor2_1 u1 (.A(A), .B(B), .Y(X));
endmodule
