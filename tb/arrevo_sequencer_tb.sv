// Self-checking testbench for the wake-up sequencer
`timescale 1ns / 1ps

module arrevo_sequencer_tb;

  localparam real Period = 125.0;
  localparam int BiasEdge = 2;
  localparam int ReleaseEdge = 18;
  localparam int ReadyEdge = 62;
  localparam real ReadyTimeMax = 7750.0;
  localparam int EdgeLimit = 80;

  logic clk = 1'b0;
  logic clock_enable = 1'b1;
  logic rst_n;
  logic wake;
  logic bias_en;
  logic precharge;
  logic ready;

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
      .bias_en  (bias_en),
      .precharge(precharge),
      .ready    (ready)
  );

  `include "sequencer_harness.svh"

  function automatic bit asleep();
    return bias_en === 1'b0 && precharge === 1'b0 && ready === 1'b0;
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

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Reset
    rst_n = 1'b0;
    wake = 1'b0;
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
    check(bias_en === 1'b1 && precharge === 1'b0 && ready === 1'b1, "awake: outputs held");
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

    // Summary
    check(unknown_outputs == 0, "no unknown output after reset");
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
