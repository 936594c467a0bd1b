// Self-checking testbench of the wake-up sequencer driving the filter model
`timescale 1ns / 1ps

module arrevo_sequencer_model_tb;

  localparam real Period = 125.0;

  // Slowest cutoff the specification allows in each mode. With Q = 1 the -3 dB point lies at f0
  // times the square root of the golden ratio (1.27202), so 0.35 MHz at -3 dB is f0 = 0.275 MHz.
  // A typical model settles fast enough to hide a ready count that is too short.
  localparam real CutoffHz = 0.35e6;
  localparam real F0Hz = CutoffHz / 1.27202;
  localparam real WideCutoffHz = 0.70e6;
  localparam real WideF0Hz = WideCutoffHz / 1.27202;

  // Bias start-up at the limit of the wake budget, within 2% 2 us after bias_en
  localparam real BiasTauNs = 2000.0 / $ln(50.0);

  localparam real ActiveCurrent = 173.0e-6;
  localparam real LeakageCurrent = 1.0e-9;

  // Static input, applied before wake
  localparam real Supply = 1.8;
  localparam real CommonMode = 0.9;
  localparam real InputDiff = 0.1;

  // Specification limits
  localparam real ReadyTimeMax = 10000.0;
  localparam real DiffErrorMax = 2.0e-3;
  localparam real CommonErrorMax = 10.0e-3;

  // The wake budget is tighter than the specification, because the transistors add bias and
  // common-mode residue that the model leaves out.
  localparam real ReadyBudget = 8000.0;
  localparam real DiffBudget = 1.0e-3;

  localparam real GainErrorMax = 0.5e-3;
  localparam real HeldErrorMax = 1.0e-6;

  localparam real SettleTime = 40000.0;
  localparam real SleepTime = 2000.0;
  localparam int EdgeLimit = 100;

  logic clk = 1'b0;
  logic clock_enable = 1'b1;
  logic rst_n;
  logic wake;
  logic wide;
  logic bias_en;
  logic precharge;
  logic ready;
  logic bw;

  real vdd = Supply;
  real vcm = CommonMode;
  real inp = CommonMode + InputDiff / 2.0;
  real inn = CommonMode - InputDiff / 2.0;
  real outp;
  real outn;
  real idd;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  int clock_edges = 0;
  bit armed = 1'b0;

  // Output events, as clock edge counts and times
  int bias_rises = 0;
  int bias_edge;
  int release_edge;
  int ready_edge;
  realtime bias_time;
  realtime release_time;
  realtime ready_time;
  real ready_diff;
  real ready_common;
  real ready_idd;

  // Reference sequence from the first wake
  int first_bias = 0;
  int first_release = 0;
  int first_ready = 0;

  // Awake window after ready
  bit awake_hold = 1'b0;
  int hold_breaks = 0;
  real diff_low;
  real diff_high;

  arrevo_sequencer dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .wake     (wake),
      .wide     (wide),
      .bias_en  (bias_en),
      .precharge(precharge),
      .ready    (ready),
      .bw       (bw)
  );

  arrevo_filter_model #(
      .F0Hz            (F0Hz),
      .Q               (1.0),
      .PassbandGain    (1.0),
      .WideF0Hz        (WideF0Hz),
      .WideQ           (1.0),
      .WidePassbandGain(1.0),
      .BiasTauNs       (BiasTauNs),
      .ActiveCurrentA  (ActiveCurrent),
      .LeakageCurrentA (LeakageCurrent)
  ) filter (
      .vdd (vdd),
      .inp (inp),
      .inn (inn),
      .vcm (vcm),
      .en  (bias_en),
      .pre (precharge),
      .bw  (bw),
      .outp(outp),
      .outn(outn),
      .idd (idd)
  );

  `include "sequencer_harness.svh"

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit asleep();
    return bias_en === 1'b0 && precharge === 1'b0 && ready === 1'b0 && bw === wide;
  endfunction

  function automatic bit awake();
    return bias_en === 1'b1 && precharge === 1'b0 && ready === 1'b1 && bw === wide;
  endfunction

  // Order of the outputs
  always @(posedge bias_en) begin
    bias_rises++;
    bias_edge = clock_edges;
    bias_time = $realtime;
    check(precharge === 1'b1 && ready === 1'b0, "precharge held and not ready as bias_en rises");
  end

  // Precharge also falls on entering sleep, which is not a release
  always @(negedge precharge) begin
    if (wake === 1'b1 && rst_n === 1'b1) begin
      release_edge = clock_edges;
      release_time = $realtime;
      check(bias_en === 1'b1 && ready === 1'b0, "bias on and not ready at the precharge release");
      check(magnitude(outp - vcm) < HeldErrorMax && magnitude(outn - vcm) < HeldErrorMax,
            "outputs held at vcm until the precharge release");
    end
  end

  always @(posedge ready) begin
    ready_edge = clock_edges;
    ready_time = $realtime;
    ready_diff = outp - outn;
    ready_common = (outp + outn) / 2.0 - vcm;
    ready_idd = idd;
  end

  // Awake outputs hold, and the differential output is followed from ready on
  always @(bias_en or precharge or ready or bw) if (awake_hold && !awake()) hold_breaks++;

  always @(outp or outn) begin
    if (awake_hold) begin
      if (outp - outn < diff_low) diff_low = outp - outn;
      if (outp - outn > diff_high) diff_high = outp - outn;
    end
  end

  // Sleep outputs, leakage current and undriven outputs at vdd
  task automatic check_sleep(input string name);
    check(asleep(), {name, ": outputs in sleep"});
    check(idd == LeakageCurrent, $sformatf("%s: supply current %0.3g A, leakage %0.3g A", name,
                                           idd, LeakageCurrent));
    check(outp == vdd && outn == vdd, {name, ": outputs undriven, at vdd"});
  endtask

  // Rising wake a little after a clock edge, and precharge with it
  task automatic raise_wake();
    @(posedge clk);
    #5 wake = 1'b1;
    #1;
    check(precharge === 1'b1 || rst_n !== 1'b1, "precharge rises with wake, without a clock edge");
  endtask

  // Edges from a start (rising wake or reset release) up to ready
  task automatic follow(input string name, input bit first = 1'b0);
    realtime start_time = $realtime;
    int start_edges = clock_edges;
    int rises_before = bias_rises;
    int reversals = 0;
    int edge_index = 0;
    bit bias_seen = 1'b0;
    bit release_seen = 1'b0;

    while (ready !== 1'b1 && edge_index < EdgeLimit) begin
      @(posedge clk);
      #1;
      edge_index++;
      if ((bias_seen && bias_en !== 1'b1) || (release_seen && precharge !== 1'b0)) reversals++;
      bias_seen = bias_seen || bias_en === 1'b1;
      release_seen = release_seen || precharge === 1'b0;
    end

    check(ready === 1'b1 && ready_time > start_time, {name, ": ready rises"});
    check(ready_time - start_time <= ReadyTimeMax,
          $sformatf("%s: ready %0.3f us after wake, limit 10 us", name,
                    (ready_time - start_time) / 1000.0));
    check(ready_time - start_time <= ReadyBudget,
          $sformatf("%s: ready %0.3f us after wake, budget 8 us", name,
                    (ready_time - start_time) / 1000.0));
    check(bias_rises == rises_before + 1 && bias_time > start_time, {name, ": bias_en rises once"});
    check(release_time > bias_time && release_time > start_time,
          {name, ": precharge released after bias_en"});
    check(ready_time > release_time, {name, ": ready after the precharge release"});
    check(reversals == 0, {name, ": outputs hold once set"});
    check(ready_idd == ActiveCurrent, $sformatf("%s: supply current %0.3g A at ready", name,
                                                ready_idd));

    // Restarts must repeat the first wake from its beginning
    if (first) begin
      first_bias = bias_edge - start_edges;
      first_release = release_edge - start_edges;
      first_ready = ready_edge - start_edges;
    end else begin
      check(bias_edge - start_edges == first_bias && release_edge - start_edges == first_release
            && ready_edge - start_edges == first_ready,
            $sformatf("%s: bias_en, release, ready on edges %0d, %0d, %0d, first %0d, %0d, %0d",
                      name, bias_edge - start_edges, release_edge - start_edges,
                      ready_edge - start_edges, first_bias, first_release, first_ready));
    end
  endtask

  // Toggle wide a little after a clock edge. Ready drops before any edge.
  task automatic toggle_wide(input string name);
    int edges_before;
    @(posedge clk);
    #5;
    edges_before = clock_edges;
    wide = ~wide;
    #1;
    check(ready === 1'b0 && clock_edges == edges_before,
          {name, ": ready drops without a clock edge"});
  endtask

  // From the last change of wide up to ready. The bench's monitors hold bw under precharge and
  // ready within 62 edges, so this adds the order of events, the time and the model's own count.
  task automatic follow_change(input string name, input bit clock_ran = 1'b1,
                               input int bias_rises_expected = 0);
    realtime start_time = $realtime;
    int start_edges = clock_edges;
    int rises_before = bias_rises;
    int errors_before = filter.mode_errors;
    int edge_index = 0;

    while (ready !== 1'b1 && edge_index < EdgeLimit) begin
      @(posedge clk);
      #1;
      edge_index++;
    end

    check(ready === 1'b1 && ready_time > start_time, {name, ": ready rises"});
    check(ready_edge - start_edges <= ReadyEdgesMax,
          $sformatf("%s: ready on edge %0d after the change, at most %0d", name,
                    ready_edge - start_edges, ReadyEdgesMax));
    if (clock_ran)
      check(ready_time - start_time <= ReadyBudget,
            $sformatf("%s: ready %0.3f us after the change, budget 8 us", name,
                      (ready_time - start_time) / 1000.0));
    check(release_time > start_time && ready_time > release_time,
          {name, ": precharge released after the change, then ready"});
    check(bw === wide, {name, ": bw applied"});
    check(bias_rises == rises_before + bias_rises_expected, {name, ": bias_en held"});
    check(filter.mode_errors == errors_before,
          $sformatf("%s: %0d bw changes without precharge in the model", name,
                    filter.mode_errors - errors_before));
    check(ready_idd == ActiveCurrent, $sformatf("%s: supply current %0.3g A at ready", name,
                                                ready_idd));
  endtask

  // Settled value long after ready against the value at ready
  task automatic settle(input string name);
    real settled;
    real deviation;

    diff_low = ready_diff;
    diff_high = ready_diff;
    hold_breaks = 0;
    awake_hold = 1'b1;
    #(SettleTime);
    awake_hold = 1'b0;

    settled = outp - outn;
    deviation = diff_high - settled > settled - diff_low ? diff_high - settled : settled - diff_low;
    check(hold_breaks == 0 && awake(), {name, ": outputs hold while awake"});
    check(magnitude(settled - InputDiff) < GainErrorMax,
          $sformatf("%s: settled differential output %0.3f mV for a 100 mV input", name,
                    settled * 1.0e3));
    check(magnitude(ready_diff - settled) <= DiffErrorMax,
          $sformatf("%s: differential output %0.3f mV from its final value at ready", name,
                    (ready_diff - settled) * 1.0e3));
    check(deviation <= DiffErrorMax,
          $sformatf("%s: differential output up to %0.3f mV from its final value after ready",
                    name, deviation * 1.0e3));
    check(deviation <= DiffBudget,
          $sformatf("%s: differential output up to %0.3f mV after ready, budget 1 mV", name,
                    deviation * 1.0e3));
    check(magnitude(ready_common) <= CommonErrorMax,
          $sformatf("%s: common mode %0.3f mV from vcm at ready", name, ready_common * 1.0e3));
  endtask

  // Wake falls between clock edges, and the clock runs on, stops with it or stops one edge later
  localparam int ClockRuns = 0;
  localparam int ClockStopsWithWake = 1;
  localparam int ClockStopsAfterEdge = 2;

  task automatic drop_wake(input string name, input int clock_stop);
    int edges_before;
    @(posedge clk);
    #30;
    edges_before = clock_edges;
    wake = 1'b0;
    if (clock_stop == ClockStopsWithWake) clock_enable = 1'b0;
    #1;
    check(asleep() && clock_edges == edges_before, {name, ": sleep without a clock edge"});
    #4;
    check_sleep(name);
    if (clock_stop == ClockStopsAfterEdge) begin
      @(posedge clk);
      clock_enable = 1'b0;
      edges_before++;
    end
    #(SleepTime);
    if (clock_stop != ClockRuns)
      check(clock_edges == edges_before, {name, ": clock stopped"});
    check_sleep({name, ", held"});
    clock_enable = 1'b1;
  endtask

  // Time limit, so that a hung sequence still prints its counts and fails
  initial begin
    #5ms;
    $display("%t: FAIL bench did not finish", $realtime);
    failed++;
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $fatal(1, "time limit");
  end

  initial begin
    int edges_before;
    int rises_before;

    $timeformat(-9, 1, " ns", 0);

    // Reset
    rst_n = 1'b0;
    wake = 1'b0;
    wide = 1'b0;
    #1;
    check(asleep() && clock_edges == 0, "reset: sleep without a clock edge");
    armed = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check_sleep("reset, clock running");
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check_sleep("idle after reset");

    // Wake glitches too short to start the bias
    rises_before = bias_rises;
    @(posedge clk);
    #20 wake = 1'b1;
    #30 wake = 1'b0;
    #1;
    check(asleep(), "glitch between edges: sleep");
    repeat (4) @(posedge clk);
    #1;
    check_sleep("glitch between edges");
    @(posedge clk);
    #100 wake = 1'b1;
    @(posedge clk);
    #20 wake = 1'b0;
    #1;
    check(asleep(), "glitch over one edge: sleep");
    repeat (4) @(posedge clk);
    #1;
    check_sleep("glitch over one edge");
    check(bias_rises == rises_before, "wake glitches leave the bias off");

    // First wake
    raise_wake();
    follow("first wake", 1'b1);
    settle("first wake");

    // Power-down after ready
    drop_wake("power-down", ClockRuns);

    // Wake falls mid-sequence, then starts over
    raise_wake();
    drop_wake("fall in the synchroniser", ClockRuns);
    raise_wake();
    follow("restart after the synchroniser");
    settle("restart after the synchroniser");
    drop_wake("sleep after restart", ClockRuns);

    raise_wake();
    repeat (9) @(posedge clk);
    drop_wake("fall during precharge, clock stops after one edge", ClockStopsAfterEdge);
    raise_wake();
    follow("restart after precharge");
    settle("restart after precharge");
    drop_wake("sleep after restart", ClockRuns);

    raise_wake();
    repeat (45) @(posedge clk);
    check(precharge === 1'b0 && ready === 1'b0, "settling under way before the fall");
    drop_wake("fall during settling, clock stops with wake", ClockStopsWithWake);
    raise_wake();
    follow("restart after settling");
    settle("restart after settling");

    // Short drop of wake while ready
    @(posedge clk);
    #30 wake = 1'b0;
    #1;
    check(asleep(), "short drop while ready: sleep without a clock edge");
    #29 wake = 1'b1;
    follow("restart after a short drop");
    settle("restart after a short drop");

    // Clock stops while ready, then wake falls with no clock
    @(posedge clk);
    #30 clock_enable = 1'b0;
    edges_before = clock_edges;
    #5000;
    check(awake() && idd == ActiveCurrent, "clock stopped while ready: outputs and current hold");
    check(magnitude(outp - outn - InputDiff) <= DiffErrorMax,
          "clock stopped while ready: output holds its value");
    wake = 1'b0;
    #1;
    check(asleep(), "wake falls with no clock: sleep");
    #4;
    check_sleep("wake falls with no clock");
    #(SleepTime);
    check(clock_edges == edges_before, "wake falls with no clock: clock stopped");
    check_sleep("wake falls with no clock, held");
    clock_enable = 1'b1;

    // Mode changes, with the model at the slowest cutoff of each mode

    // bw follows wide in sleep, with the clock running and stopped
    wide = 1'b1;
    #1;
    check_sleep("sleep, wide rises");
    @(posedge clk);
    clock_enable = 1'b0;
    #500 wide = 1'b0;
    #1;
    check_sleep("sleep with no clock, wide falls");
    #500 wide = 1'b1;
    #1;
    check_sleep("sleep with no clock, wide rises");
    clock_enable = 1'b1;

    // Wake with wide high
    raise_wake();
    follow("wake with wide high");
    settle("wake with wide high");

    // Change while ready, both ways
    toggle_wide("narrow while ready");
    follow_change("narrow while ready");
    settle("narrow while ready");
    toggle_wide("wide while ready");
    follow_change("wide while ready");
    settle("wide while ready");

    // Change with the clock stopped after ready
    @(posedge clk);
    #30 clock_enable = 1'b0;
    edges_before = clock_edges;
    #1000 wide = ~wide;
    #1;
    check(ready === 1'b0 && bw !== wide && precharge === 1'b0 && bias_en === 1'b1,
          "clock stopped, change: ready drops with no edge, bw holds");
    #4000;
    check(clock_edges == edges_before && ready === 1'b0 && bw !== wide,
          "clock stopped, change: bw held until the clock runs");
    check(magnitude(outp - outn - InputDiff) <= DiffErrorMax,
          "clock stopped, change: output holds its value");
    clock_enable = 1'b1;
    follow_change("clock stopped, change", 1'b0);
    settle("clock stopped, change");

    // Change during the precharge of a change, back again
    toggle_wide("change before a reversal");
    repeat (5) @(posedge clk);
    toggle_wide("reversal during precharge");
    follow_change("reversal during precharge");
    settle("reversal during precharge");

    // Change during the settling of a change
    toggle_wide("change before a second change");
    repeat (30) @(posedge clk);
    check(precharge === 1'b0 && ready === 1'b0, "settling under way before the second change");
    toggle_wide("change during settling");
    follow_change("change during settling");
    settle("change during settling");

    // Changes during a wake: in its precharge, in its settling, before its first edge
    drop_wake("sleep before changes in a wake", ClockRuns);
    raise_wake();
    repeat (9) @(posedge clk);
    toggle_wide("change during the wake's precharge");
    follow_change("change during the wake's precharge");
    settle("change during the wake's precharge");
    drop_wake("sleep before a change in the wake's settling", ClockRuns);
    raise_wake();
    repeat (45) @(posedge clk);
    toggle_wide("change during the wake's settling");
    follow_change("change during the wake's settling");
    settle("change during the wake's settling");
    drop_wake("sleep before a change with wake", ClockRuns);
    raise_wake();
    #20 wide = ~wide;
    follow_change("change before the first edge of a wake", 1'b1, 1);
    settle("change before the first edge of a wake");

    // Wake falls during a change: before the synchroniser acts, with precharge up before bw
    // moves, and after bw moved with the clock stopping
    toggle_wide("change before a fall");
    drop_wake("fall before the change is seen", ClockRuns);
    raise_wake();
    follow("wake after a fall in a change");
    settle("wake after a fall in a change");
    toggle_wide("change before a fall under precharge");
    repeat (2) @(posedge clk);
    #1;
    check(precharge === 1'b1 && bw !== wide, "precharge up and bw not yet applied");
    #30 wake = 1'b0;
    #1;
    check(asleep(), "fall under precharge before bw moves: sleep without a clock edge");
    #(SleepTime);
    check_sleep("fall under precharge before bw moves");
    raise_wake();
    follow("wake after a fall under precharge");
    settle("wake after a fall under precharge");
    toggle_wide("change before a fall after bw moved");
    repeat (5) @(posedge clk);
    drop_wake("fall after bw moved, clock stops with wake", ClockStopsWithWake);
    raise_wake();
    follow("wake after a fall after bw moved");
    settle("wake after a fall after bw moved");

    // Wide pulses shorter than a cycle, between edges and across one edge
    @(posedge clk);
    #20 wide = ~wide;
    #1;
    check(ready === 1'b0, "short pulse between edges: ready drops");
    #60 wide = ~wide;
    #1;
    check(awake(), "short pulse between edges: ready back, bw held");
    settle("short pulse between edges");
    @(posedge clk);
    #100 wide = ~wide;
    #1;
    check(ready === 1'b0, "short pulse across an edge: ready drops");
    @(posedge clk);
    #20 wide = ~wide;
    @(posedge clk);
    #1;
    check(precharge === 1'b1 && ready === 1'b0 && bw === wide,
          "short pulse across an edge: precharge up and ready low, bw held");
    follow_change("short pulse across an edge");
    settle("short pulse across an edge");

    // Reset during a change, released into a wake in the new mode
    toggle_wide("change before a reset");
    repeat (2) @(posedge clk);
    #30 rst_n = 1'b0;
    #1;
    check(asleep(), "reset during a change: sleep without a clock edge");
    #4;
    check_sleep("reset during a change");
    repeat (10) @(posedge clk);
    #1;
    check_sleep("reset held during a change");
    @(posedge clk);
    #5 rst_n = 1'b1;
    follow("reset release after a change");
    settle("reset release after a change");
    drop_wake("sleep after the mode changes", ClockRuns);
    wide = 1'b0;

    // Reset while awake, held with wake high, released into a wake
    raise_wake();
    follow("wake before reset");
    @(posedge clk);
    #30 rst_n = 1'b0;
    #1;
    check(asleep(), "reset while awake: sleep without a clock edge");
    #4;
    check_sleep("reset while awake");
    repeat (70) @(posedge clk);
    #1;
    check_sleep("reset held with wake high");
    @(posedge clk);
    #5 rst_n = 1'b1;
    follow("reset release with wake high");
    settle("reset release with wake high");
    drop_wake("sleep at the end", ClockRuns);

    // Summary
    check(filter.mode_errors == 0, $sformatf("%0d bw changes without precharge in the model",
                                             filter.mode_errors));
    check(unknown_outputs == 0, "no unknown output after reset");
    $display("%0d checks passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
