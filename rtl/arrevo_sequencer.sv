// Wake-up sequencer for the Arrevo filter, clocked by the 8 MHz chip clock.
// A rising wake raises precharge at once, so every integrator node is pulled to vcm, and passes
// two synchroniser flip-flops before it asserts bias_en. Precharge is released 16 cycles later,
// once every bias line has settled, and ready rises after another 44, so ready comes on the 62nd
// clock edge after wake (7.75 us).
// A low wake clears every flip-flop asynchronously, as rst_n does, so the filter reaches sleep
// even when the clock stops together with wake, and a wake that drops mid-sequence starts over.
// Precharge is low in sleep: the nodes float up with no path to vcm, which would otherwise carry
// the PMOS loads' leakage.

`timescale 1ns / 1ps

module arrevo_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic bias_en,
    output logic precharge,
    output logic ready
);

  localparam int PrechargeCycles = 16;
  // 44 cycles settle a 100 mV step to well under 1 mV at the slowest cutoff (0.35 MHz)
  localparam int SettleCycles = 44;
  localparam int ReadyCount = PrechargeCycles + SettleCycles;

  logic       clear_n;
  logic       wake_meta;
  logic       released;
  logic [5:0] count;

  // Sleep is entered without a clock edge. The release of clear_n is asynchronous to clk, but only
  // wake_meta can change on the edge that follows it, because every other flip-flop holds its
  // value until bias_en rises.
  assign clear_n = rst_n & wake;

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

  // Cycles since bias_en
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) count <= '0;
    else if (bias_en && !ready) count <= count + 6'd1;
  end

  // Precharge release and ready
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      released <= 1'b0;
      ready    <= 1'b0;
    end else begin
      if (count == 6'(PrechargeCycles - 1)) released <= 1'b1;
      if (count == 6'(ReadyCount - 1)) ready <= 1'b1;
    end
  end

  assign precharge = clear_n & ~released;

endmodule
