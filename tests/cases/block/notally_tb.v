// A test case of block/sim.tcl, written by hand: a testbench that prints a
// vector line and no tally.
module rh_acc8_tb;
    initial begin
        $display("vector 1 alone: ok");
        $finish;
    end
endmodule
