module xor_chain (in, out);
  input in;
  output out;
  wire n1;
  inv u1 (.A(in), .Y(n1));
  xor2 u2 (.A(n1), .B(1'b1), .X(out));
endmodule
