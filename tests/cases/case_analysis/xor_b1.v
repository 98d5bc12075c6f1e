module xor_b1 (A, X);
  input A;
  output X;

  sg13g2_xor2_1 u1 (.A(A), .B(1'b1), .X(X));
endmodule
