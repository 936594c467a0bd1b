* Arrevo testbench parts

* iref from a kit pfet mirror on its own copy of the rail
.subckt bench_iref rail out
xmd gate gate rail rail sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo out gate rail rail sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
iset gate 0 5u
.ends bench_iref

* logic level onto the rippled rail through two kit inverters
.subckt bench_buffer rail in out
xi1 in 0 0 rail rail mid sky130_fd_sc_hd__inv_1
xi2 mid 0 0 rail rail out sky130_fd_sc_hd__inv_1
.ends bench_buffer

* wake-up and mode sequencer in Icarus through d_cosim. The bridges switch
* between 0 and the corner's vdd, since a fixed 1.8 V high level makes the kit
* inverters leak at the fast corner. The first port of a vector is its MSB.
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model seq_out dac_bridge(out_low=0 out_high={vdd})

.subckt bench_sequencer rail clk wake wide rst_n en pre bw ready
aseq_in [wide wake rst_n clk] [wide_d wake_d rst_n_d clk_d] seq_in
aseq [wide_d wake_d rst_n_d clk_d] [bw_d ready_d pre_d en_d] seq
aseq_out [bw_d ready_d pre_d en_d] [bw_b ready_b pre_b en_b] seq_out
xen rail en_b en bench_buffer
xpre rail pre_b pre bench_buffer
xbw rail bw_b bw bench_buffer
xready rail ready_b ready bench_buffer
.ends bench_sequencer

* 8 MHz chip clock with 1 ns edges through 1 kOhm. It runs for `cycles` periods from t = 0 and
* then rests low, as a gated chip clock does: the sequencer needs it only from a rising wake until
* ready. Each period costs the transient about 28 timepoints, so a clock left running made the
* quiet part of a bench several times as long to simulate. The node has no capacitor of its own:
* nothing but the co-simulated sequencer reads it, and a 20 fF wire load with the 1 kOhm made a
* 20 ps time constant that nearly doubled the timepoints of every period.
.subckt bench_clock clk cycles=96
vclk src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n {cycles})
rclk src clk 1k
.ends bench_clock
