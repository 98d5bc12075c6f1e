module pair (in, out);
  input in;
  output out;
  wire n1;
  inv u1 (.A(in), .Y(n1));
  inv u2 (.A(n1), .Y(out));
endmodule
