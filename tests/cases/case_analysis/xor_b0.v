module xor_b0 (A, X);
  input A;
  output X;

  sg13g2_xor2_1 u1 (.A(A), .B(1'b0), .X(X));
endmodule
