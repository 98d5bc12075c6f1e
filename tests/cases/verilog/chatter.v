module chatter (in, out);
  input in;
  output out;
  inv u1 (.A(in), .Y(out));
  initial $display("chain ready");
endmodule
