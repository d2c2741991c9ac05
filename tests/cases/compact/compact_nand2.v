module compact_nand2 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ~(A & B);
endmodule
