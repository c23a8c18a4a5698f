// rh_acc8: the first block of the rh library, an 8-bit accumulator for a
// checksum unit (architecture, section Block, first version).
//
// Every clock edge the register takes the data word (load high) or the
// sum of the accumulator, the data word and the carry flag (load low):
//   {carry, acc} <= load ? {1'b0, data} : acc + data + carry
// The carry flag is the deferred end-around carry of a ones'-complement
// checksum: each cycle's carry out is added into the next word, so the
// ones'-complement sum of a sequence is acc + carry once the words end.
//
// The main adder is a ripple chain of eight rh_fa_1, its carry in the
// carry flag. A duplicate chain of eight rh_famirror_1 adds the same
// inputs; eight rh_xor2_1 compare the two sums bit by bit, and err goes
// high one edge after the two differ in any bit. Eight rh_mux2_1 choose
// load or sum, and rh_inv_1 inverts load for the carry flag's clear. The
// register, the OR of the compare bits and the AND of the carry flag come
// from the kit through synthesis. The compare flags a difference between
// the sums that holds at a clock edge, not an upset of the register, which
// is not duplicated, nor a transient on the main sum shortly before the
// edge, which reaches acc through rh_mux2_1 sooner than err through
// rh_xor2_1 and the OR.
module rh_acc8 (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [7:0] data,
    output wire [7:0] acc,
    output wire       carry,
    output wire       err
);
    reg  [7:0] acc_q;
    reg        carry_q;
    reg        err_q;

    wire [7:0] sum, sum_dup, next, diff;
    wire [8:0] c, c_dup;
    wire       load_n;

    assign c[0]     = carry_q;
    assign c_dup[0] = carry_q;

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : bit_
            rh_fa_1 fa (
                .A(acc_q[i]), .B(data[i]), .CI(c[i]),
                .S(sum[i]), .CO(c[i+1])
            );
            rh_famirror_1 fa_dup (
                .A(acc_q[i]), .B(data[i]), .CI(c_dup[i]),
                .S(sum_dup[i]), .CO(c_dup[i+1])
            );
            rh_mux2_1 sel (
                .A0(sum[i]), .A1(data[i]), .S(load), .X(next[i])
            );
            rh_xor2_1 cmp (
                .A(sum[i]), .B(sum_dup[i]), .X(diff[i]), .XN()
            );
        end
    endgenerate

    rh_inv_1 load_inv (.A(load), .Y(load_n));

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc_q   <= 8'd0;
            carry_q <= 1'b0;
            err_q   <= 1'b0;
        end else begin
            acc_q   <= next;
            carry_q <= c[8] & load_n;
            err_q   <= |diff;
        end
    end

    assign acc   = acc_q;
    assign carry = carry_q;
    assign err   = err_q;
endmodule
