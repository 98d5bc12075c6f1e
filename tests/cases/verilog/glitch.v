module glitch (in, out);
  input in;
  output out;
  wire n1, n2;
  inv u1 (.A(in), .Y(n1));
  inv u2 (.A(n1), .Y(n2));
  xor2 u3 (.A(in), .B(n2), .X(out));
endmodule
