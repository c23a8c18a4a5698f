module rh_famirror_1 (S, CO, A, B, CI);
  output S;
  output CO;
  input A;
  input B;
  input CI;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule
