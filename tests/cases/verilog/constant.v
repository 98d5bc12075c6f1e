module constant (in, out);
  input in;
  output out;
  inv u1 (.A(1'b0), .Y(out));
endmodule
