// Self-checking testbench for the wake-up and mode sequencer
`timescale 1ns / 1ps

module arrevo_sequencer_tb;

  localparam real Period = 125.0;
  localparam int BiasEdge = 2;
  localparam int ReleaseEdge = 18;
  localparam int ReadyEdge = 62;
  localparam real ReadyTimeMax = 7750.0;
  localparam int EdgeLimit = 80;

  // Edges after the last change of wide
  localparam int ApplyEdge = 3;

  logic clk = 1'b0;
  logic clock_enable = 1'b1;
  logic rst_n;
  logic wake;
  logic wide;
  logic bias_en;
  logic precharge;
  logic ready;
  logic bw;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  int clock_edges = 0;
  int edges_before;
  bit armed = 1'b0;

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

  `include "sequencer_harness.svh"

  function automatic bit asleep();
    return bias_en === 1'b0 && precharge === 1'b0 && ready === 1'b0 && bw === wide;
  endfunction

  function automatic bit awake();
    return bias_en === 1'b1 && precharge === 1'b0 && ready === 1'b1 && bw === wide;
  endfunction

  // Rising wake a little after a clock edge, and precharge with it
  task automatic raise_wake();
    @(posedge clk);
    #5 wake = 1'b1;
    #1;
    check(precharge === 1'b1 || rst_n !== 1'b1, "precharge rises with wake, without a clock edge");
  endtask

  // Edges after wake at which each output changed, with any output that turned back
  task automatic follow_wake(input string name);
    int bias_at = 0;
    int release_at = 0;
    int ready_at = 0;
    int reversals = 0;
    int bw_moves = 0;
    logic bw_start = bw;
    realtime wake_time = $realtime;
    realtime ready_time = 0.0;

    for (int edge_index = 1; edge_index <= EdgeLimit; edge_index++) begin
      @(posedge clk);
      #1;
      if (bias_at == 0 && bias_en === 1'b1) begin
        bias_at = edge_index;
        check(precharge === 1'b1 && ready === 1'b0, {name, ": precharge held when bias_en rises"});
      end
      if (release_at == 0 && precharge === 1'b0) begin
        release_at = edge_index;
        check(bias_en === 1'b1 && ready === 1'b0, {name, ": bias on, not ready at release"});
      end
      if (ready_at == 0 && ready === 1'b1) begin
        ready_at = edge_index;
        ready_time = $realtime - 1.0;
      end
      if ((bias_at != 0 && bias_en !== 1'b1) || (release_at != 0 && precharge !== 1'b0) ||
          (ready_at != 0 && ready !== 1'b1))
        reversals++;
      if (bw !== bw_start) bw_moves++;
    end

    check(bias_at == BiasEdge, $sformatf("%s: bias_en on edge %0d, expected %0d", name, bias_at,
                                         BiasEdge));
    check(release_at == ReleaseEdge, $sformatf("%s: precharge released on edge %0d, expected %0d",
                                               name, release_at, ReleaseEdge));
    check(ready_at == ReadyEdge, $sformatf("%s: ready on edge %0d, expected %0d", name, ready_at,
                                           ReadyEdge));
    check(ready_time - wake_time <= ReadyTimeMax && ready_time - wake_time > ReadyTimeMax - Period,
          $sformatf("%s: wake to ready %0.1f ns", name, ready_time - wake_time));
    check(reversals == 0, {name, ": outputs hold once set"});
    check(bw_moves == 0 && bw === wide, {name, ": bw holds wide through the wake"});
  endtask

  // Drop wake between clock edges and expect sleep before the next edge
  task automatic drop_wake(input string name);
    int edges_before;
    #30;
    edges_before = clock_edges;
    wake = 1'b0;
    #1;
    check(asleep(), {name, ": sleep without a clock edge"});
    check(clock_edges == edges_before, {name, ": no clock edge while entering sleep"});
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

  // Edges after the last change of wide: precharge high from the 2nd, bw applied on the 3rd if it
  // moves at all, release on the 18th and ready on the 62nd, with the bias held on.
  task automatic follow_change(input string name, input bit bias_held = 1'b1);
    int release_at = 0;
    int ready_at = 0;
    int bw_at = 0;
    int bw_moves = 0;
    int precharge_gaps = 0;
    int bias_drops = 0;
    int reversals = 0;
    logic bw_last = bw;

    for (int edge_index = 1; edge_index <= EdgeLimit; edge_index++) begin
      @(posedge clk);
      #1;
      if (bw !== bw_last) begin
        bw_moves++;
        bw_at = edge_index;
        bw_last = bw;
      end
      if (edge_index >= 2 && release_at == 0 && precharge !== 1'b1) begin
        if (edge_index == ReleaseEdge) release_at = edge_index;
        else precharge_gaps++;
      end
      if (ready_at == 0 && ready === 1'b1) ready_at = edge_index;
      if ((release_at != 0 && precharge !== 1'b0) || (ready_at != 0 && ready !== 1'b1))
        reversals++;
      if (bias_held && bias_en !== 1'b1) bias_drops++;
    end

    check(precharge_gaps == 0, $sformatf("%s: precharge high from the 2nd edge to the release",
                                         name));
    check(release_at == ReleaseEdge, $sformatf("%s: precharge released on edge %0d, expected %0d",
                                               name, release_at, ReleaseEdge));
    check(ready_at == ReadyEdge, $sformatf("%s: ready on edge %0d, expected %0d", name, ready_at,
                                           ReadyEdge));
    check(bw_moves == 0 || (bw_moves == 1 && bw_at == ApplyEdge),
          $sformatf("%s: bw moved %0d times, last on edge %0d, expected once on edge %0d", name,
                    bw_moves, bw_at, ApplyEdge));
    check(bias_drops == 0, {name, ": bias_en held"});
    check(reversals == 0, {name, ": outputs hold once set"});
    check(awake(), {name, ": awake in the new mode"});
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Reset
    rst_n = 1'b0;
    wake = 1'b0;
    wide = 1'b0;
    #1;
    check(asleep(), "reset: sleep without a clock edge");
    armed = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check(asleep(), "reset: sleep held with clock running");
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check(asleep(), "idle: no wake, no sequence");

    // Normal wake
    raise_wake();
    follow_wake("normal wake");
    repeat (10) @(posedge clk);
    #1;
    check(awake(), "awake: outputs held");
    drop_wake("sleep after ready");

    // Wake falls mid-sequence, during precharge and during settling
    repeat (3) @(posedge clk);
    raise_wake();
    repeat (1) @(posedge clk);
    drop_wake("fall in synchroniser");
    raise_wake();
    follow_wake("restart after synchroniser fall");
    drop_wake("sleep after restart");
    raise_wake();
    repeat (9) @(posedge clk);
    drop_wake("fall during precharge");
    raise_wake();
    repeat (30) @(posedge clk);
    drop_wake("fall during settling");
    raise_wake();
    follow_wake("restart");

    // Clock stops one cycle after wake falls
    repeat (5) @(posedge clk);
    drop_wake("fall before clock stop");
    @(posedge clk);
    clock_enable = 1'b0;
    #1 edges_before = clock_edges;
    #2000;
    check(clock_edges == edges_before, "clock stop: clock stopped");
    check(asleep(), "clock stop: sleep held without clock");

    // bw follows wide in sleep with the clock stopped
    wide = 1'b1;
    #1;
    check(asleep() && bw === 1'b1, "sleep, no clock: bw follows a rising wide");
    #500 wide = 1'b0;
    #1;
    check(asleep() && bw === 1'b0, "sleep, no clock: bw follows a falling wide");
    check(clock_edges == edges_before, "sleep, no clock: clock stopped");

    // Wake falls together with the clock, mid-sequence
    clock_enable = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check(asleep(), "clock restart: still asleep");
    raise_wake();
    repeat (20) @(posedge clk);
    #30 clock_enable = 1'b0;
    wake = 1'b0;
    edges_before = clock_edges;
    #1;
    check(asleep(), "clock stop mid-sequence: sleep without a clock edge");
    #2000;
    check(clock_edges == edges_before, "clock stop mid-sequence: clock stopped");
    check(asleep(), "clock stop mid-sequence: sleep held");
    clock_enable = 1'b1;
    raise_wake();
    follow_wake("wake after clock stop");

    // Reset while awake
    #30 rst_n = 1'b0;
    #1;
    check(asleep(), "reset while awake: sleep without a clock edge");
    repeat (70) @(posedge clk);
    #1;
    check(asleep(), "reset held with wake high");
    @(posedge clk);
    #5 rst_n = 1'b1;
    follow_wake("reset release with wake high");

    // Wake with wide high, set in sleep
    drop_wake("sleep before a wide wake");
    repeat (3) @(posedge clk);
    #20 wide = 1'b1;
    #1;
    check(asleep() && bw === 1'b1, "sleep: bw follows wide with the clock running");
    repeat (3) @(posedge clk);
    raise_wake();
    follow_wake("wake with wide high");

    // Change while ready, both ways
    toggle_wide("change to narrow while ready");
    follow_change("change to narrow while ready");
    toggle_wide("change to wide while ready");
    follow_change("change to wide while ready");

    // Change with the clock stopped after ready: ready drops at once and bw holds
    repeat (3) @(posedge clk);
    #30 clock_enable = 1'b0;
    edges_before = clock_edges;
    #1000 wide = 1'b0;
    #1;
    check(ready === 1'b0 && bw === 1'b1 && precharge === 1'b0,
          "clock stopped, change: ready drops with no edge, bw holds");
    #3000;
    check(clock_edges == edges_before, "clock stopped, change: no clock edge");
    check(ready === 1'b0 && bw === 1'b1 && bias_en === 1'b1,
          "clock stopped, change: bw held until the clock runs");
    clock_enable = 1'b1;
    follow_change("clock stopped, change applied once the clock runs");

    // Change during precharge of a change, back again
    toggle_wide("change for a reversal");
    repeat (5) @(posedge clk);
    check(precharge === 1'b1 && bw === 1'b1, "reversal: precharge high and bw applied");
    toggle_wide("reversal during precharge");
    follow_change("reversal during precharge");

    // Change during settling of a change
    toggle_wide("change for a second change");
    repeat (30) @(posedge clk);
    check(precharge === 1'b0 && ready === 1'b0 && bw === 1'b1, "settling under way");
    toggle_wide("change during settling");
    follow_change("change during settling");

    // Change during the wake, in its precharge, its settling and before bias_en
    drop_wake("sleep before changes in a wake");
    raise_wake();
    repeat (9) @(posedge clk);
    toggle_wide("change during the wake's precharge");
    follow_change("change during the wake's precharge");
    drop_wake("sleep before a change in the wake's settling");
    raise_wake();
    repeat (40) @(posedge clk);
    toggle_wide("change during the wake's settling");
    follow_change("change during the wake's settling");
    drop_wake("sleep before a change with wake");
    raise_wake();
    #20 wide = ~wide;
    follow_change("change before the first edge of a wake", 1'b0);
    drop_wake("sleep before a change after one edge");
    raise_wake();
    @(posedge clk);
    #20 wide = ~wide;
    follow_change("change after the first edge of a wake", 1'b0);

    // Wake falls during a change: before the synchroniser sees it, with precharge up before bw
    // moves, and after bw moved
    toggle_wide("change before a fall");
    drop_wake("fall before the change is seen");
    raise_wake();
    follow_wake("wake after a fall in a change");
    toggle_wide("change before a fall under precharge");
    repeat (2) @(posedge clk);
    #1;
    check(precharge === 1'b1 && bw !== wide, "precharge up, bw not yet applied");
    drop_wake("fall with precharge up and bw not applied");
    raise_wake();
    follow_wake("wake after a fall under precharge");
    toggle_wide("change before a fall after bw moved");
    repeat (5) @(posedge clk);
    drop_wake("fall after bw moved");
    raise_wake();
    follow_wake("wake after a fall after bw moved");

    // Wide pulses shorter than a cycle: between edges, and across one edge
    repeat (5) @(posedge clk);
    #20 wide = ~wide;
    #1;
    check(ready === 1'b0, "short pulse between edges: ready drops");
    #60 wide = ~wide;
    #1;
    check(awake(), "short pulse between edges: ready back, bw held");
    repeat (4) @(posedge clk);
    #1;
    check(awake(), "short pulse between edges: no sequence");
    @(posedge clk);
    #100 wide = ~wide;
    #1;
    check(ready === 1'b0, "short pulse across an edge: ready drops");
    @(posedge clk);
    #20 wide = ~wide;
    follow_change("short pulse across an edge");

    // Reset during a change, released into a wake in the new mode
    toggle_wide("change before a reset");
    repeat (2) @(posedge clk);
    #30 rst_n = 1'b0;
    #1;
    check(asleep(), "reset during a change: sleep without a clock edge, bw follows wide");
    repeat (4) @(posedge clk);
    #1;
    check(asleep(), "reset during a change: sleep held");
    @(posedge clk);
    #5 rst_n = 1'b1;
    follow_wake("reset release after a change");

    // Summary
    check(unknown_outputs == 0, "no unknown output after reset");
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
