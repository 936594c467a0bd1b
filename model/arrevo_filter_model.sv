// Real-number model of the Arrevo filter for the chip's simulations. Section 1 integrates the
// input against the output, section 2 is a lossy integrator, and the pair is advanced in discrete
// time with a fixed step. Supply ripple enters both integrating nodes as a current that mismatch
// lets through: a conductive part and a capacitive part, each scaled to the node's capacitance.
// The ripple terms are fitted on or above the largest transfer of ten mismatch seeds, so the model
// reads at most the worst seed's rejection of a sine up to 10 MHz, and its sawtooth at 200 kHz and
// 2.8 MHz is checked against the worst seed's transient.
// Precharge holds both nodes at zero (outputs at vcm), and en starts and stops the bias. bw selects
// the 2 Mb/s figures. A change of bw while the bias runs without precharge is an error, because the
// transistors' switched plates would carry their charge into the nodes; the model counts it.

`timescale 1ns / 1ps

module arrevo_filter_model #(
    // Typical values of the whole extracted macro at tt and 27 C: the model bench in each mode
    // (signoff sim with signoff/arrevo.toml and signoff/wide.toml, bench model), and the active and
    // powerdown benches at tt for the currents. The bench replaces the filter and ripple figures at
    // each corner. BiasTauNs is an estimate of the bias start-up, which no bench fits.
    parameter real F0Hz = 383.86e3,
    parameter real Q = 0.91903,
    parameter real PassbandGain = 0.97392,

    // ripple path: dv1/dt gets Ripple1PerS * dvdd + Ripple1Feed * d(dvdd)/dt, and likewise node 2
    parameter real Ripple1PerS = 845.18,
    parameter real Ripple1Feed = 0.0,
    parameter real Ripple2PerS = 1300.2,
    parameter real Ripple2Feed = 3.6157e-4,

    // bw = 1 figures
    parameter real WideF0Hz = 787.14e3,
    parameter real WideQ = 0.88418,
    parameter real WidePassbandGain = 0.97392,
    parameter real WideRipple1PerS = 1908.8,
    parameter real WideRipple1Feed = 0.0,
    parameter real WideRipple2PerS = 3217.9,
    parameter real WideRipple2Feed = 3.8364e-4,

    parameter real BiasTauNs = 400.0,
    parameter real SupplyTauNs = 200000.0,
    parameter real ActiveCurrentA = 253.87e-6,
    parameter real LeakageCurrentA = 0.449e-9,

    // 2 ns is 50 steps per period at 10 MHz, the highest ripple frequency
    parameter real StepNs = 2.0
) (
    input  real  vdd,
    input  real  inp,
    input  real  inn,
    input  real  vcm,
    input  logic en,
    input  logic pre,
    input  logic bw,
    output real  outp,
    output real  outn,
    output real  idd
);

  localparam real Pi = 3.141592653589793;
  localparam real Step = StepNs * 1.0e-9;

  // section rates, w0 = sqrt(w1 * w2) and Q = sqrt(w1 / w2)
  localparam real Omega1 = 2.0 * Pi * F0Hz * Q;
  localparam real Omega2 = 2.0 * Pi * F0Hz / Q;
  localparam real WideOmega1 = 2.0 * Pi * WideF0Hz * WideQ;
  localparam real WideOmega2 = 2.0 * Pi * WideF0Hz / WideQ;

  // bw changes with the bias on and precharge released
  int   mode_errors = 0;
  logic bw_last;

  always @(bw) begin
    if (bw_last !== 1'bx && bw !== bw_last && en === 1'b1 && pre === 1'b0) begin
      mode_errors++;
      $error("arrevo_filter_model: bw changed to %b at %t without precharge", bw, $realtime);
    end
    bw_last = bw;
  end

  real node1 = 0.0;
  real node2 = 0.0;
  real bias = 0.0;
  real supply_mean;
  real supply_last;
  real supply_dev;
  real supply_slope;
  real input_diff;
  real omega1;
  real omega2;
  real ripple1;
  real ripple2;
  bit  started = 1'b0;

  always #(StepNs) begin
    if (!started) begin
      supply_mean = vdd;
      supply_last = vdd;
      started = 1'b1;
    end

    // supply deviation from its running mean
    supply_mean  = supply_mean + (vdd - supply_mean) * StepNs / SupplyTauNs;
    supply_dev   = vdd - supply_mean;
    supply_slope = (vdd - supply_last) / Step;
    supply_last  = vdd;

    // bias start-up
    if (en) bias = bias + (1.0 - bias) * StepNs / BiasTauNs;
    else bias = 0.0;

    if (bw) begin
      input_diff = WidePassbandGain * (inp - inn);
      omega1 = WideOmega1;
      omega2 = WideOmega2;
      ripple1 = WideRipple1PerS * supply_dev + WideRipple1Feed * supply_slope;
      ripple2 = WideRipple2PerS * supply_dev + WideRipple2Feed * supply_slope;
    end else begin
      input_diff = PassbandGain * (inp - inn);
      omega1 = Omega1;
      omega2 = Omega2;
      ripple1 = Ripple1PerS * supply_dev + Ripple1Feed * supply_slope;
      ripple2 = Ripple2PerS * supply_dev + Ripple2Feed * supply_slope;
    end

    if (pre) begin
      node1 = 0.0;
      node2 = 0.0;
    end else begin
      node1 = node1 + Step * bias * (omega1 * (input_diff - node2) + ripple1);
      node2 = node2 + Step * bias * (omega2 * (node1 - node2) + ripple2);
    end
  end

  // with the bias off the output buffer is off too, and its PMOS leakage takes the pins to vdd
  assign outp = en ? vcm + 0.5 * node2 : vdd;
  assign outn = en ? vcm - 0.5 * node2 : vdd;
  assign idd  = en ? ActiveCurrentA : LeakageCurrentA;

endmodule
