// the function of tests/cases/char/settle/tc_settle_inside.spice
module tc_settle_inside (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
