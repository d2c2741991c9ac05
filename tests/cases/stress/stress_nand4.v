module stress_nand4 (A, B, C, D, Y);
  input A;
  input B;
  input C;
  input D;
  output Y;

  assign Y = ~(A & B & C & D);
endmodule
