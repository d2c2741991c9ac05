module notch_a21oi (A1, A2, B, Y);
  input A1;
  input A2;
  input B;
  output Y;

  assign Y = ~((A1 & A2) | B);
endmodule
