// Clock, output monitors and check counter shared by the sequencer testbenches.
// The including module declares the signals and counters named here.

  // 8 MHz clock, parks low when disabled
  always #(Period / 2) clk = clock_enable ? ~clk : 1'b0;

  always @(posedge clk) clock_edges++;

  // Unknown outputs after the first reset
  // Icarus 13 returns 1 from $isunknown on a concatenation of known bits, so the outputs are
  // tested through their reduction XOR, which is x whenever any bit is x or z.
  always @(clk or bias_en or precharge or ready or bw) begin
    if (armed && (^{bias_en, precharge, ready, bw}) === 1'bx) begin
      unknown_outputs++;
      $display("%t: unknown output (bias_en %b, precharge %b, ready %b, bw %b)", $realtime, bias_en,
               precharge, ready, bw);
    end
  end

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("%t: FAIL %s (bias_en %b, precharge %b, ready %b, wide %b, bw %b)", $realtime, what,
               bias_en, precharge, ready, wide, bw);
    end
  endtask

  // Mode-change rules, held at every moment while awake
  localparam int ReadyEdgesMax = 62;
  localparam int PrechargeAfterBw = 15;

  realtime precharge_rise_time = 0.0;
  int      bw_change_edge = -1;
  int      start_edge = 0;

  function automatic bit awake_inputs();
    return wake === 1'b1 && rst_n === 1'b1;
  endfunction

  always @(posedge precharge) precharge_rise_time = $realtime;

  // bw moves only under precharge that has been high for a whole period
  always @(bw) begin
    if (armed && awake_inputs()) begin
      if (precharge !== 1'b1) check(1'b0, "bw changed with precharge low");
      else
        check($realtime - precharge_rise_time >= Period,
              $sformatf("bw changed %0.1f ns after precharge rose, at least one period",
                        $realtime - precharge_rise_time));
      bw_change_edge = clock_edges;
    end
  end

  // and precharge holds for 15 cycles after it
  always @(negedge precharge) begin
    if (armed && awake_inputs() && bw_change_edge >= 0)
      check(clock_edges - bw_change_edge >= PrechargeAfterBw,
            $sformatf("precharge released %0d cycles after bw changed, at least %0d",
                      clock_edges - bw_change_edge, PrechargeAfterBw));
    bw_change_edge = -1;
  end

  // Ready is never high with wide away from bw. Ready follows wide through gates, so the check
  // waits 1 ps for them.
  always @(ready or wide or bw) begin
    #0.001;
    if (armed && ready === 1'b1 && wide !== bw)
      check(1'b0, "ready high while wide differs from bw");
  end

  // Ready within 62 edges of the rising wake, the reset release or the last change of wide
  always @(posedge wake) if (rst_n === 1'b1) start_edge = clock_edges;
  always @(posedge rst_n) if (wake === 1'b1) start_edge = clock_edges;
  always @(wide) if (awake_inputs()) start_edge = clock_edges;

  always @(posedge ready) begin
    if (armed)
      check(clock_edges - start_edge <= ReadyEdgesMax,
            $sformatf("ready %0d edges after wake or the last change of wide, at most %0d",
                      clock_edges - start_edge, ReadyEdgesMax));
  end
