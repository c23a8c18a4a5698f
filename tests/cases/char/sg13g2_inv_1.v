// function of the kit's sg13g2_inv_1, for the characteriser's kit-table test
module sg13g2_inv_1 (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
