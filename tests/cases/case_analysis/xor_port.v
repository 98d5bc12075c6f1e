module xor_port (A, B, X);
  input A;
  input B;
  output X;

  sg13g2_xor2_1 u1 (.A(A), .B(B), .X(X));
endmodule
