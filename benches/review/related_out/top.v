module top (a, x, xn);
  input a; output x, xn;
  dual u1 (.A(a), .X(x), .XN(xn));
endmodule
