module unknown_cell (in, out);
  input in;
  output out;
  nokit_inv u1 (.A(in), .Y(out));
endmodule
