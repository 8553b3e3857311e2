module tiny (A, Y);
  input A;
  output Y;
  wire n1;
  INVx1_ASAP7_75t_R u1 (.A(A), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(Y));
endmodule
