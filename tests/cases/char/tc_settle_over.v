// the function of tests/cases/char/settle/tc_settle_over.spice
module tc_settle_over (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
