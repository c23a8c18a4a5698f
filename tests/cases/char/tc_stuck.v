// the function that tests/cases/char/stuck/tc_stuck.spice claims and does not meet
module tc_stuck (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
