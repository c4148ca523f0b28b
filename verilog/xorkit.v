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

module xk_xorxnor2_kim22_1 (A, B, X, XN, VDD, VSS);
  input A;
  input B;
  output X;
  output XN;
  inout VDD;
  inout VSS;
  assign X = A ^ B;
  assign XN = ~(A ^ B);
endmodule

module xk_xor2_1 (A, B, X, VDD, VSS);
  input A;
  input B;
  output X;
  inout VDD;
  inout VSS;
  assign X = A ^ B;
endmodule
