module drive_buf8 (A, X);
  input A;
  output X;

  assign X = A;
endmodule
