module compact_inv (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
