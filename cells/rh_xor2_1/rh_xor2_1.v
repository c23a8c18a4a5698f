module rh_xor2_1 (X, XN, A, B);
  output X;
  output XN;
  input A;
  input B;

  xor (X, A, B);
  xnor (XN, A, B);
endmodule
