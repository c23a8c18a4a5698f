module rh_inv_1 (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
