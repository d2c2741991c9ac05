module drive_inv16 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
