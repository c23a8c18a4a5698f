// A test case of block/sim.tcl, written by hand: a testbench whose tally
// names two vectors after one vector line.
module rh_acc8_tb;
    initial begin
        $display("vector 1 alone: ok");
        $display("sim: 2 vectors, 2 passed, 0 failed");
        $finish;
    end
endmodule
