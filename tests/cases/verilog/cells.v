`timescale 1ns/1fs

module inv (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.011000, 0.013000);
  endspecify
endmodule

module xor2 (A, B, X);
  input A;
  input B;
  output X;
  assign X = A ^ B;
  specify
    (posedge A => (X : A)) = (0.017000, 0.019000);
    (negedge A => (X : A)) = (0.017000, 0.019000);
    (posedge B => (X : B)) = (0.023000, 0.029000);
    (negedge B => (X : B)) = (0.023000, 0.029000);
  endspecify
endmodule
