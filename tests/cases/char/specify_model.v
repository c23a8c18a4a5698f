// a two-input cell for the Verilog writer's test
module tc_and2 (Y, A, B);
  output Y;
  input A;
  input B;

  and (Y, A, B);
endmodule
