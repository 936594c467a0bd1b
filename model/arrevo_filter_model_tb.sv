// Sine or sawtooth stimulus around the filter model in either bw mode, with the samples written to a file

`timescale 1ns / 1ps

module arrevo_filter_model_tb #(
    parameter real F0Hz = 368.0e3,
    parameter real Q = 1.0,
    parameter real PassbandGain = 1.0,
    parameter real Ripple1PerS = 0.0,
    parameter real Ripple1Feed = 0.0,
    parameter real Ripple2PerS = 0.0,
    parameter real Ripple2Feed = 0.0,
    parameter real WideF0Hz = 736.0e3,
    parameter real WideQ = 1.0,
    parameter real WidePassbandGain = 1.0,
    parameter real WideRipple1PerS = 0.0,
    parameter real WideRipple1Feed = 0.0,
    parameter real WideRipple2PerS = 0.0,
    parameter real WideRipple2Feed = 0.0,
    parameter real SupplyTauNs = 200000.0,
    parameter real StepNs = 2.0
);

  localparam real Pi = 3.141592653589793;
  localparam real CommonMode = 0.9;

  real vdd;
  real inp = CommonMode;
  real inn = CommonMode;
  real vcm = CommonMode;
  logic en = 1'b1;
  logic pre = 1'b0;
  logic bw = 1'b0;
  real outp;
  real outn;
  real idd;

  arrevo_filter_model #(
      .F0Hz(F0Hz),
      .Q(Q),
      .PassbandGain(PassbandGain),
      .Ripple1PerS(Ripple1PerS),
      .Ripple1Feed(Ripple1Feed),
      .Ripple2PerS(Ripple2PerS),
      .Ripple2Feed(Ripple2Feed),
      .WideF0Hz(WideF0Hz),
      .WideQ(WideQ),
      .WidePassbandGain(WidePassbandGain),
      .WideRipple1PerS(WideRipple1PerS),
      .WideRipple1Feed(WideRipple1Feed),
      .WideRipple2PerS(WideRipple2PerS),
      .WideRipple2Feed(WideRipple2Feed),
      .SupplyTauNs(SupplyTauNs),
      .StepNs(StepNs)
  ) dut (
      .vdd(vdd),
      .inp(inp),
      .inn(inn),
      .vcm(vcm),
      .en(en),
      .pre(pre),
      .bw(bw),
      .outp(outp),
      .outn(outn),
      .idd(idd)
  );

  // stimulus settings
  real supply_v = 1.8;
  real input_hz = 0.0;
  real input_vpp = 0.0;
  real ripple_hz = 0.0;
  real ripple_vpp = 0.0;
  real start_ns = 0.0;
  real stop_ns = 1000.0;
  integer sawtooth = 0;
  integer mode = 0;
  integer every = 1;
  integer steps = 0;
  string path = "model_wave.txt";

  integer handle;
  real now_s;
  real input_diff;

  // Ripple starts after the model's first step, which takes vdd as the supply's running mean.
  // A sawtooth starting at its trough would otherwise leave the mean 10 mV low for many time constants.
  function automatic real ripple_at(real time_s);
    real since;
    real cycle;
    since = time_s - 1.5 * StepNs * 1.0e-9;
    if (ripple_hz <= 0.0 || since < 0.0) return 0.0;
    if (sawtooth == 0) return 0.5 * ripple_vpp * $sin(2.0 * Pi * ripple_hz * since);

    // 20 mVpp sawtooth of the boost converter: 98% rise, 2% fall
    cycle = since * ripple_hz - $floor(since * ripple_hz);
    if (cycle < 0.98) return ripple_vpp * (cycle / 0.98 - 0.5);
    return ripple_vpp * (0.5 - (cycle - 0.98) / 0.02);
  endfunction

  initial begin
    void'($value$plusargs("vdd=%f", supply_v));
    void'($value$plusargs("input_hz=%f", input_hz));
    void'($value$plusargs("input_vpp=%f", input_vpp));
    void'($value$plusargs("ripple_hz=%f", ripple_hz));
    void'($value$plusargs("ripple_vpp=%f", ripple_vpp));
    void'($value$plusargs("sawtooth=%d", sawtooth));
    void'($value$plusargs("bw=%d", mode));
    void'($value$plusargs("every=%d", every));
    void'($value$plusargs("start_ns=%f", start_ns));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("out=%s", path));
    vdd = supply_v + ripple_at(0.0);
    bw = (mode != 0);

    // parameters as the model got them
    $display("F0Hz = %.12e", F0Hz);
    $display("Q = %.12e", Q);
    $display("PassbandGain = %.12e", PassbandGain);
    $display("Ripple1PerS = %.12e", Ripple1PerS);
    $display("Ripple1Feed = %.12e", Ripple1Feed);
    $display("Ripple2PerS = %.12e", Ripple2PerS);
    $display("Ripple2Feed = %.12e", Ripple2Feed);
    $display("WideF0Hz = %.12e", WideF0Hz);
    $display("WideQ = %.12e", WideQ);
    $display("WidePassbandGain = %.12e", WidePassbandGain);
    $display("WideRipple1PerS = %.12e", WideRipple1PerS);
    $display("WideRipple1Feed = %.12e", WideRipple1Feed);
    $display("WideRipple2PerS = %.12e", WideRipple2PerS);
    $display("WideRipple2Feed = %.12e", WideRipple2Feed);
    $display("SupplyTauNs = %.12e", SupplyTauNs);
    $display("StepNs = %.12e", StepNs);
    $display("bw = %0d", bw);

    handle = $fopen(path, "w");
    if (handle == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end
    $fdisplay(handle, "time input supply output");

    // Stimulus and samples fall half a step between the model's updates, so no update races them.
    #(StepNs / 2.0);
    forever begin
      now_s = $realtime * 1.0e-9;
      input_diff = (input_hz > 0.0) ? 0.5 * input_vpp * $sin(2.0 * Pi * input_hz * now_s) : 0.0;
      inp = CommonMode + 0.5 * input_diff;
      inn = CommonMode - 0.5 * input_diff;
      vdd = supply_v + ripple_at(now_s);
      if ($realtime >= start_ns && steps % every == 0)
        $fdisplay(handle, "%.12e %.12e %.12e %.12e", now_s, input_diff, vdd, outp - outn);
      steps = steps + 1;
      if ($realtime >= stop_ns) begin
        $fclose(handle);
        $finish;
      end
      #(StepNs);
    end
  end

endmodule
