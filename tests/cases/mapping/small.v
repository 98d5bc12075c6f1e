module small (a, b, c, d, e, select, x, y, z);
  input a, b, c, d, e, select;
  output x, y, z;

  wire parity = a ^ b;
  wire chosen = select ? parity : c;
  wire either;

  and_or merge (.a(a), .b(d), .c(c), .d(e), .y(either));

  assign x = chosen;
  assign y = ~either;
  assign z = ~(~chosen);
endmodule

module and_or (a, b, c, d, y);
  input a, b, c, d;
  output y;

  assign y = (a & b) | (c & d);
endmodule
