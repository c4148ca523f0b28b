// xorkit functional models
`timescale 1ns / 1ps

module xk_fill_1 (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule

module xk_inv_4 (A, Y, VDD, VSS);
  input A;
  output Y;
  inout VDD;
  inout VSS;
  assign Y = ~A;
endmodule
