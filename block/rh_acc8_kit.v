// rh_acc8_kit: the comparison of rh_acc8 (make block-kit), the same RTL
// with the adders written as + and every gate from the kit through
// synthesis. The duplicate adder is a second instance of rh_acc8_kit_add,
// kept as its own module (SYNTH_KEEP_MODULES in block/config_kit.mk), so
// that synthesis does not merge it into the first.
module rh_acc8_kit_add (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       ci,
    output wire [7:0] s,
    output wire       co
);
    assign {co, s} = a + b + ci;
endmodule

module rh_acc8_kit (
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

    wire [7:0] sum, sum_dup;
    wire       co, co_dup;

    rh_acc8_kit_add add (.a(acc_q), .b(data), .ci(carry_q), .s(sum), .co(co));
    rh_acc8_kit_add add_dup (.a(acc_q), .b(data), .ci(carry_q), .s(sum_dup), .co(co_dup));

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc_q   <= 8'd0;
            carry_q <= 1'b0;
            err_q   <= 1'b0;
        end else begin
            acc_q   <= load ? data : sum;
            carry_q <= co & ~load;
            err_q   <= |(sum ^ sum_dup);
        end
    end

    assign acc   = acc_q;
    assign carry = carry_q;
    assign err   = err_q;
endmodule
