// A test case of block/sta.tcl and block/handsum.tcl, written by hand: a
// carry flag register through one rh_fa_1 carry and one AND back to itself.
module tiny (clk, rst_n, a, b, q);
  input clk;
  input rst_n;
  input a;
  input b;
  output q;
  wire c1;
  wire x;

  sg13g2_dfrbpq_1 carry_q_reg (.CLK(clk), .RESET_B(rst_n), .D(x), .Q(q));
  rh_fa_1 fa (.A(a), .B(b), .CI(q), .CO(c1));
  sg13g2_and2_1 g (.A(c1), .B(b), .X(x));
endmodule
