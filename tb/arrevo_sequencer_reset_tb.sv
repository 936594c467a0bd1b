// Sequencer from time zero, with its inputs started in the ways that chip testbenches start them
`timescale 1ns / 1ps

package sequencer_start_pkg;
  typedef enum int {
    Declared,  // set in their declarations, rst_n pulsed after time zero
    ResetFromZero,  // rst_n low from its declaration, released after time zero
    WakeOnly,  // wake low from its declaration, rst_n never asserted
    Undriven,  // unknown until rst_n falls after time zero
    InitialBlock  // assigned by an initial block at time zero, rst_n low
  } start_t;
endpackage

// One sequencer, its inputs, its own clock and its checks. Every case follows the same schedule:
// reset from 1 to 101 ns (or none), wake at 1 us with the clock started then or running from time
// zero, ready, and sleep again with the clock stopped.
module sequencer_start_case
  import sequencer_start_pkg::*;
#(
    parameter start_t Start = Declared,
    parameter bit WideStart = 1'b0,
    parameter bit ClockAtZero = 1'b0
) (
    output int passed,
    output int failed,
    output int unknown_outputs,
    output bit done
);

  localparam real Period = 125.0;
  localparam real ResetStart = 1.0;
  localparam real ResetEnd = 101.0;
  localparam real WakeTime = 1000.0;
  localparam int BiasEdge = 2;
  localparam int ReleaseEdge = 18;
  localparam int ReadyEdge = 62;
  localparam int EdgeLimit = 80;

  logic rst_n = Start == ResetFromZero ? 1'b0 : Start == Declared || Start == WakeOnly ? 1'b1 : 1'bx;
  logic wake = Start == Undriven || Start == InitialBlock ? 1'bx : 1'b0;
  logic wide = Start == Undriven || Start == InitialBlock ? 1'bx : WideStart;
  logic clk = 1'b0;
  logic clock_enable = ClockAtZero;
  logic bias_en;
  logic precharge;
  logic ready;
  logic bw;

  bit [3:0] seen_unknown = '0;
  bit armed = 1'b0;

  initial {passed, failed, unknown_outputs, done} = '0;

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

  always #(Period / 2) clk = clock_enable ? ~clk : 1'b0;

  // Unknown outputs, each counted once. An output that stays unknown makes no event, so the
  // outputs are sampled every nanosecond as well as on each change.
  task automatic sample_outputs();
    logic [3:0] outputs;
    outputs = {bias_en, precharge, ready, bw};
    for (int index = 0; index < 4; index++) begin
      if (armed && !seen_unknown[index] && (^outputs[index]) === 1'bx) begin
        seen_unknown[index] = 1'b1;
        unknown_outputs++;
        $display("%t: %m: %s unknown (bias_en %b, precharge %b, ready %b, bw %b)", $realtime,
                 output_name(index), bias_en, precharge, ready, bw);
      end
    end
  endtask

  always #1 sample_outputs();
  always @(bias_en or precharge or ready or bw) sample_outputs();

  function automatic string output_name(input int index);
    case (index)
      3: return "bias_en";
      2: return "precharge";
      1: return "ready";
      default: return "bw";
    endcase
  endfunction

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("%t: %m: FAIL %s (bias_en %b, precharge %b, ready %b, wide %b, bw %b)", $realtime,
               what, bias_en, precharge, ready, wide, bw);
    end
  endtask

  function automatic bit asleep();
    return bias_en === 1'b0 && precharge === 1'b0 && ready === 1'b0 && bw === wide;
  endfunction

  initial if (Start == InitialBlock) {rst_n, wake, wide} = {1'b0, 1'b0, WideStart};

  // Outputs are checked from 1 ns after the reset, or after wake low alone
  initial begin
    int bias_at;
    int release_at;
    int ready_at;
    int reversals;

    #ResetStart;
    if (Start == Undriven) {wake, wide} = {1'b0, WideStart};
    if (Start == Declared || Start == Undriven) rst_n = 1'b0;
    #1 armed = 1'b1;
    #(ResetEnd - ResetStart - 2.0);
    check(asleep(), "asleep in reset");
    #1 rst_n = 1'b1;
    #(WakeTime - ResetEnd - 1.0);
    check(asleep(), "asleep before wake");

    // Wake, the clock starting with it if it was stopped
    {bias_at, release_at, ready_at, reversals} = '0;
    #1 wake = 1'b1;
    clock_enable = 1'b1;
    #1;
    check(precharge === 1'b1 && bias_en === 1'b0 && ready === 1'b0,
          "precharge rises with wake, without a clock edge");
    for (int edge_index = 1; edge_index <= EdgeLimit; edge_index++) begin
      @(posedge clk);
      #1;
      if (bias_at == 0 && bias_en === 1'b1) bias_at = edge_index;
      if (release_at == 0 && bias_at != 0 && precharge === 1'b0) release_at = edge_index;
      if (ready_at == 0 && ready === 1'b1) ready_at = edge_index;
      if ((bias_at != 0 && bias_en !== 1'b1) || (release_at != 0 && precharge !== 1'b0) ||
          (ready_at != 0 && ready !== 1'b1) || bw !== wide)
        reversals++;
    end
    check(bias_at == BiasEdge, $sformatf("bias_en on edge %0d, expected %0d", bias_at, BiasEdge));
    check(release_at == ReleaseEdge, $sformatf("precharge released on edge %0d, expected %0d",
                                               release_at, ReleaseEdge));
    check(ready_at == ReadyEdge, $sformatf("ready on edge %0d, expected %0d", ready_at, ReadyEdge));
    check(reversals == 0, "outputs hold once set, bw equal to wide");

    // Sleep with the clock stopped
    #30 wake = 1'b0;
    clock_enable = 1'b0;
    #1;
    check(asleep(), "asleep after wake falls");
    #1000;
    check(asleep(), "asleep with the clock stopped");
    done = 1'b1;
  end

endmodule

module arrevo_sequencer_reset_tb;
  import sequencer_start_pkg::*;

  localparam int Cases = 8;

  int passed[Cases];
  int failed[Cases];
  int unknown_outputs[Cases];
  bit done[Cases];

  sequencer_start_case #(.Start(Declared)) declared (
      passed[0], failed[0], unknown_outputs[0], done[0]
  );
  sequencer_start_case #(.Start(Declared), .WideStart(1'b1)) declared_wide (
      passed[1], failed[1], unknown_outputs[1], done[1]
  );
  sequencer_start_case #(.Start(Declared), .ClockAtZero(1'b1)) declared_clock_running (
      passed[2], failed[2], unknown_outputs[2], done[2]
  );
  sequencer_start_case #(.Start(ResetFromZero)) reset_from_zero (
      passed[3], failed[3], unknown_outputs[3], done[3]
  );
  sequencer_start_case #(.Start(WakeOnly)) wake_only (
      passed[4], failed[4], unknown_outputs[4], done[4]
  );
  sequencer_start_case #(.Start(WakeOnly), .WideStart(1'b1)) wake_only_wide (
      passed[5], failed[5], unknown_outputs[5], done[5]
  );
  sequencer_start_case #(.Start(Undriven)) undriven (
      passed[6], failed[6], unknown_outputs[6], done[6]
  );
  sequencer_start_case #(.Start(InitialBlock)) initial_block (
      passed[7], failed[7], unknown_outputs[7], done[7]
  );

  initial begin
    int passed_total;
    int failed_total;
    int unknown_total;

    $timeformat(-9, 1, " ns", 0);
    for (int index = 0; index < Cases; index++) wait (done[index]);

    {passed_total, failed_total, unknown_total} = '0;
    for (int index = 0; index < Cases; index++) begin
      passed_total += passed[index];
      failed_total += failed[index];
      unknown_total += unknown_outputs[index];
    end

    $display("unknown_outputs = %0d", unknown_total);
    $display("failures = %0d", failed_total);
    $display("%0d passed, %0d failed", passed_total, failed_total);
    $finish(0);
  end

endmodule
