// Wake-up and bandwidth-mode sequencer for the Arrevo filter, on the 8 MHz chip clock.
// A rising wake raises precharge at once, passes two synchroniser flip-flops to bias_en, releases
// precharge 16 cycles later and raises ready after 44 more, on the 62nd edge (7.75 us).
// A change of wide while awake drops ready at once and runs the same count under a fresh precharge,
// with the new bw applied on the third edge after the change. In sleep bw simply follows wide.
// A low wake or rst_n puts the filter to sleep without a clock, with precharge low so that the
// nodes float and the PMOS loads' leakage has no path to vcm.

`timescale 1ns / 1ps

module arrevo_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    input  logic wide,
    output logic bias_en,
    output logic precharge,
    output logic ready,
    output logic bw
);

  localparam int PrechargeCycles = 16;
  // 44 cycles settle a 100 mV step to well under 1 mV at the slowest cutoff (0.35 MHz)
  localparam int SettleCycles = 44;
  localparam int ReadyCount = PrechargeCycles + SettleCycles;

  logic       clear_n;
  logic       wake_meta;
  logic       wide_meta;
  logic       wide_sync;
  logic       restart;
  logic       apply;
  logic       bw_next;
  logic       bw_set_n;
  logic       bw_clear_n;
  logic       released;
  logic       settled;
  logic [5:0] count;

  // Sleep is entered without a clock edge. The release of clear_n is asynchronous to clk, but only
  // the first synchroniser stages can change on the edge that follows it, because every other
  // flip-flop holds its value until bias_en rises.
  // clear_n is driven by always_comb, not assign, because the flip-flops below clear on its falling
  // edge while the kit's cells clear on the level. An assign can hold clear_n low from time zero
  // with no edge, and the flip-flops then keep their X. always_comb runs once at time zero after
  // every always block is waiting, so they see clear_n fall from X.
  always_comb clear_n = rst_n & wake;

  // Wake synchroniser, second stage is bias_en
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      wake_meta <= 1'b0;
      bias_en   <= 1'b0;
    end else begin
      wake_meta <= 1'b1;
      bias_en   <= wake_meta;
    end
  end

  // Mode synchroniser. It is cleared in sleep and fills on the same two edges as the wake
  // synchroniser, so its output is used only once bias_en is high.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      wide_meta <= 1'b0;
      wide_sync <= 1'b0;
    end else begin
      wide_meta <= wide;
      wide_sync <= wide_meta;
    end
  end

  // A change reaching wide_sync restarts the count and raises precharge, as the rising bias_en
  // does. bw takes the new value on the next edge, after a whole period of precharge, and only if
  // wide_sync holds across that edge, so precharge stays up for 15 cycles after bw moves. A change
  // made before bias_en rises needs no restart, since precharge is already up and the count has
  // not yet started.
  assign restart = bias_en & (wide_meta ^ wide_sync);
  assign apply   = bias_en & ~released & ~restart & (wide_sync ^ bw);
  assign bw_next = apply ? wide_sync : bw;

  // Applied mode, set or cleared from wide throughout sleep
  assign {bw_set_n, bw_clear_n} = {clear_n | ~wide, clear_n | wide};

`ifdef SYNTHESIS
  // read_slang takes one asynchronous control per flip-flop, so the kit's flip-flop with both set
  // and clear is placed by hand. The branch below models it for simulation.
  sky130_fd_sc_hd__dfbbp_1 bw_flop (
      .CLK    (clk),
      .D      (bw_next),
      .SET_B  (bw_set_n),
      .RESET_B(bw_clear_n),
      .Q      (bw),
      .Q_N    ()
  );
`else
  always_ff @(posedge clk or negedge bw_set_n or negedge bw_clear_n) begin
    if (!bw_clear_n) bw <= 1'b0;
    else if (!bw_set_n) bw <= 1'b1;
    else bw <= bw_next;
  end
`endif

  // Cycles since bias_en or since the last restart
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) count <= '0;
    else if (restart) count <= '0;
    else if (bias_en && !settled) count <= count + 6'd1;
  end

  // Precharge release and the registered ready
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      released <= 1'b0;
      settled  <= 1'b0;
    end else if (restart) begin
      released <= 1'b0;
      settled  <= 1'b0;
    end else begin
      if (count == 6'(PrechargeCycles - 1)) released <= 1'b1;
      if (count == 6'(ReadyCount - 1)) settled <= 1'b1;
    end
  end

  // Both gated outputs take clear_n directly, and a falling clear_n reaches them ahead of any
  // flip-flop's clear, so neither can pulse on the way into sleep. Awake, precharge follows the
  // single flip-flop released. bw moves only while released is low, which holds settled low, so
  // ready never sees two flip-flops move on one edge and changes only with settled or with wide.
  assign precharge = clear_n & ~released;
  assign ready     = clear_n & settled & ~(wide ^ bw);

endmodule
