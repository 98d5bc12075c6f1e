module spin (in, out);
  input in;
  output out;
  reg loop;
  inv u1 (.A(in), .Y(out));
  initial loop = 1'b0;
  always @(loop) loop <= ~loop;
endmodule
