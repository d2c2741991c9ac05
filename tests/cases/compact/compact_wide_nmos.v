module compact_wide_nmos (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
