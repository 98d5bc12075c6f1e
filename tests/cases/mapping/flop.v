module flop (clock, d, enable, q);
  input clock, d, enable;
  output reg q;

  always @(posedge clock)
    q <= d & enable;
endmodule
