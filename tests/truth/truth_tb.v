`timescale 1ns/1ps
module truth_tb;
  reg a, b, ci;
  wire s, co, x, xn;

  rh_fa_1 adder (.S(s), .CO(co), .A(a), .B(b), .CI(ci));
  rh_xor2_1 gate (.X(x), .XN(xn), .A(a), .B(b));

  reg [8*1024-1:0] path;
  integer file, fields, row, settle_ps, passed, failed;
  integer in_a, in_b, in_ci, want_xor, want_xnor, want_s, want_co;
  reg ok;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("truth: no +vectors= file given");
      $finish(0);
    end
    if (!$value$plusargs("settle_ps=%d", settle_ps))
      settle_ps = 5000;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("truth: cannot open %0s", path);
      $finish(0);
    end

    passed = 0;
    failed = 0;
    fields = $fscanf(file, "%d %d %d %d %d %d %d %d\n", row, in_a, in_b, in_ci, want_xor, want_xnor, want_s, want_co);
    while (fields == 8) begin
      a = in_a;
      b = in_b;
      ci = in_ci;
      #(settle_ps / 1000.0);

      // === so that an output still at x fails
      ok = s === want_s[0] && co === want_co[0] && x === want_xor[0] && xn === want_xnor[0];
      if (ok)
        passed = passed + 1;
      else
        failed = failed + 1;
      $display("row %0d: A B CI %b %b %b, S CO %b %b (table %0d %0d), X XN %b %b (table %0d %0d) %0s",
               row, a, b, ci, s, co, want_s, want_co, x, xn, want_xor, want_xnor, ok ? "PASS" : "FAIL");
      fields = $fscanf(file, "%d %d %d %d %d %d %d %d\n", row, in_a, in_b, in_ci, want_xor, want_xnor, want_s, want_co);
    end
    if (fields != -1)
      $display("truth: vector %0d of %0s cannot be read", passed + failed + 1, path);
    else
      $display("truth: %0d rows, %0d passed, %0d failed", passed + failed, passed, failed);
    $fclose(file);
    $finish(0);
  end
endmodule
