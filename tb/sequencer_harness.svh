// Clock, unknown-output monitor and check counter shared by the sequencer testbenches.
// The including module declares the signals and counters named here.

  // 8 MHz clock, parks low when disabled
  always #(Period / 2) clk = clock_enable ? ~clk : 1'b0;

  always @(posedge clk) clock_edges++;

  // Unknown outputs after the first reset
  // Icarus 13 returns 1 from $isunknown on a concatenation of known bits, so the outputs are
  // tested through their reduction XOR, which is x whenever any bit is x or z.
  always @(clk or bias_en or precharge or ready) begin
    if (armed && (^{bias_en, precharge, ready}) === 1'bx) begin
      unknown_outputs++;
      $display("%t: unknown output (bias_en %b, precharge %b, ready %b)", $realtime, bias_en,
               precharge, ready);
    end
  end

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("%t: FAIL %s (bias_en %b, precharge %b, ready %b)", $realtime, what, bias_en,
               precharge, ready);
    end
  endtask
