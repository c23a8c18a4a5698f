// Testbench of rh_acc8 on its RTL with the rh cells' Verilog views (their
// specify delays on, iverilog -gspecify); run by block/sim.tcl (make
// block-sim). A fixed list of vectors, then fixed-seed random words, each
// result checked against the reference model below; err is checked low
// throughout, then high after one bit of the duplicate sum is forced.
// Prints one line a vector and ends with "sim: N vectors, N passed, N failed".
`timescale 1ns/1ps
module rh_acc8_tb;
    reg        clk = 1'b0;
    reg        rst_n = 1'b0;
    reg        load = 1'b0;
    reg  [7:0] data = 8'd0;
    wire [7:0] acc;
    wire       carry, err;

    // RH_ACC8_KIT runs the kit-only comparison (make block-kit) instead
`ifdef RH_ACC8_KIT
    rh_acc8_kit dut (.clk(clk), .rst_n(rst_n), .load(load), .data(data),
                     .acc(acc), .carry(carry), .err(err));
`define DUP_BIT3 dut.sum_dup[3]
`else
    rh_acc8 dut (.clk(clk), .rst_n(rst_n), .load(load), .data(data),
                 .acc(acc), .carry(carry), .err(err));
`define DUP_BIT3 dut.bit_[3].fa_dup.S
`endif

    // 10 ns clock; inputs change and results are read at the falling edge
    always #5 clk = ~clk;

    // reference model
    reg  [7:0] ref_acc = 8'd0;
    reg        ref_carry = 1'b0;
    reg        ref_err = 1'b0;
    integer    vectors = 0, passed = 0, failed = 0;
    integer    seed;
    integer    k, n;

    // one clock: apply load and data, step the model, check after the edge
    task step(input [8*24-1:0] name, input l, input [7:0] d, input expect_err);
        reg [8:0] total;
        begin
            load = l;
            data = d;
            total = l ? {1'b0, d} : ref_acc + d + ref_carry;
            @(posedge clk);
            ref_acc = total[7:0];
            ref_carry = total[8];
            ref_err = expect_err;
            @(negedge clk);
            vectors = vectors + 1;
            if (acc === ref_acc && carry === ref_carry && err === ref_err) begin
                passed = passed + 1;
                $display("vector %0d %0s: load=%b data=%h -> acc=%h carry=%b err=%b ok",
                         vectors, name, l, d, acc, carry, err);
            end else begin
                failed = failed + 1;
                $display("vector %0d %0s: load=%b data=%h -> acc=%h carry=%b err=%b, expected acc=%h carry=%b err=%b FAILED",
                         vectors, name, l, d, acc, carry, err, ref_acc, ref_carry, ref_err);
            end
        end
    endtask

    // one clock with bit 3 of the duplicate sum held at the opposite of
    // the adder's sum of this clock; err must be high after the edge
    task forced(input l, input [7:0] d);
        reg [8:0] adder;
        begin
            adder = ref_acc + d + ref_carry;
            if (adder[3])
                force `DUP_BIT3 = 1'b0;
            else
                force `DUP_BIT3 = 1'b1;
            step("forced dup bit 3", l, d, 1);
        end
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        // reset, released at a falling edge
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // zero
        step("load zero", 1, 8'h00, 0);
        step("zero plus zero", 0, 8'h00, 0);
        // all ones
        step("load ones", 1, 8'hff, 0);
        step("ones plus ones", 0, 8'hff, 0);
        step("carry flag in", 0, 8'h00, 0);
        // every carry chain length: k ones plus one carries through k bits
        for (k = 0; k <= 8; k = k + 1) begin
            step("load chain", 1, (9'h001 << k) - 1, 0);
            step("chain plus one", 0, 8'h01, 0);
        end
        // the carry flag's carry through all eight bits: 0 + ff + 1
        step("load ones", 1, 8'hff, 0);
        step("ones plus one", 0, 8'h01, 0);
        step("flag through eight", 0, 8'hff, 0);
        // load then add
        step("load a5", 1, 8'ha5, 0);
        step("a5 plus 5a", 0, 8'h5a, 0);
        step("load 3c", 1, 8'h3c, 0);
        step("3c plus c4", 0, 8'hc4, 0);
        // fixed-seed random words, load one time in eight
        for (n = 0; n < 200; n = n + 1)
            step("random", ($random(seed) & 7) == 0, $random(seed), 0);

        // bit 3 of the duplicate sum forced to the opposite of the sum
        // that the next edge takes (with load high the adders still add)
        forced(0, 8'h11);
        forced(1, 8'h22);
        release `DUP_BIT3;
        step("released", 0, 8'h33, 0);

        $display("sim: %0d vectors, %0d passed, %0d failed", vectors, passed, failed);
        $finish;
    end
endmodule
