Arrevo output droop under a SAR ADC's switched sampling capacitors
.include ../netlist/arrevo_filter.spice
.include fixture.spice
.param vdd=1.8 fs=16e6 bw=0 tone_hz=400k settle=7.5u
.param period={1/fs} gap=1n edge=0.2n
.csparam tone={tone_hz}
.csparam tstop={settle + 2/tone_hz}
.csparam tstart={settle}

* supply, reference, common mode
vrail rail 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref bench_iref
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 1k

* enable high, precharge low
vhi hi 0 {vdd}
xen rail hi en bench_buffer
xpre rail 0 pre bench_buffer

* bandwidth select through a kit buffer: bw = 0 is the specification's mode, 1 the 2 Mb/s mode
vbw bwset 0 {bw*vdd}
xbw rail bwset bw bench_buffer

* tone, 200 mVpp differential, through 5 kOhm per side
vip sp 0 dc 0.9 ac 0.5 sin(0.9 0.05 {tone_hz})
vin sn 0 dc 0.9 ac 0.5 180 sin(0.9 -0.05 {tone_hz})
rip sp inp 5k
rin sn inn 5k

xdut rail 0 inp inn outp outn vcm iref en pre bw arrevo_filter

* Transmission gate of low-Vt devices. Standard-Vt ones at a 0.9 V signal are
* near 100 kOhm at ss, 1.62 V and -40 C, and would no longer track.
.subckt bench_gate a b on on_b rail
xn a on b 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 440 Ohm with xp at tt, 2.3 kOhm at slow_cold
xp a on_b b rail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice xn's width, shortest pfet_01v8_lvt
.ends bench_gate

* sampling capacitor, its track gate and its reset gate
.subckt bench_sampler rail pin plate track track_b reset reset_b adccm
xtrack pin plate track track_b rail bench_gate
xreset plate adccm reset reset_b rail bench_gate
xcs plate 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF
.ends bench_sampler

* clock phase through kit inverters, both polarities
.subckt bench_phase rail src out out_b
rsrc src in 1k
xi1 in 0 0 rail rail out_b sky130_fd_sc_hd__inv_1
xi2 out_b 0 0 rail rail out sky130_fd_sc_hd__inv_1
.ends bench_phase

* Track is high at t = 0 and for the first half of every period, so the .ac
* run sees 1 pF on each pin. Reset is high for the second half less a gap of
* 1 ns at each end, which keeps the two gates from being on together.
vtrack tracksrc 0 pulse({vdd} 0 {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
vreset resetsrc 0 pulse(0 {vdd} {period/2+gap-edge/2} {edge} {edge} {period/2-2*gap-edge} {period})
xtrackphase rail tracksrc track track_b bench_phase
xresetphase rail resetsrc reset reset_b bench_phase

* ADC inputs, reset to the ADC's own common mode
vadc adccm 0 0.9
xsarp rail outp capp track track_b reset reset_b adccm bench_sampler
xsarn rail outn capn track track_b reset reset_b adccm bench_sampler

* static gain at the tone, then two tone periods after the settling time
.control
save v(capp) v(capn) v(track)
ac lin 1 $&tone $&tone
let ac_gain_db = db(v(capp) - v(capn))
print ac_gain_db
set wr_singlescale
set wr_vecnames
wrdata sar_ac.txt ac_gain_db

* The 0.25 ns grid divides the clock period at every rate of the sweep, so each
* end of track falls at the same place between grid points.
tran 0.25n $&tstop $&tstart 4n
let vsample = v(capp) - v(capn)
let clock = v(track)
linearize vsample clock
wrdata sar_wave.txt vsample clock
.endc
.end
