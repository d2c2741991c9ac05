module compact_nor2 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ~(A | B);
endmodule
