// Sequencer for ngspice d_cosim, whose port lists run MSB first: in = [wide wake rst_n clk], out = [bw ready precharge bias_en]
`timescale 1ns / 1ps

module arrevo_sequencer_cosim (
    input  logic [3:0] in,
    output logic [3:0] out
);

  arrevo_sequencer sequencer (
      .clk      (in[0]),
      .rst_n    (in[1]),
      .wake     (in[2]),
      .wide     (in[3]),
      .bias_en  (out[0]),
      .precharge(out[1]),
      .ready    (out[2]),
      .bw       (out[3])
  );

endmodule
