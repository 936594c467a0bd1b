Arrevo linearity with supply ripple present
.include ../netlist/arrevo_filter.spice
.include fixture.spice
.param vdd=1.8 ripple_hz=200k bw=0 tone_hz=50k settle=10u tone_vpp=0.2 ripple_vpp=0.02
.csparam tstop={settle + 2/tone_hz}
.csparam tstart={settle}

* 20 mVpp sawtooth on the rail (ripple_vpp) with a 2% reset, converter output resistance 0.5 Ohm
vrail railsrc 0 pwl(0 {vdd-ripple_vpp/2} {0.98/ripple_hz} {vdd+ripple_vpp/2} {1/ripple_hz} {vdd-ripple_vpp/2}) r=0
rrail railsrc rail 0.5
vref refrail 0 {vdd}
xref refrail iref bench_iref
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 1k

vhi hi 0 {vdd}
xen rail hi en bench_buffer
xpre rail 0 pre bench_buffer

* bandwidth select through a kit buffer: bw = 0 is the specification's mode, 1 the 2 Mb/s mode
vbw bwset 0 {bw*vdd}
xbw rail bwset bw bench_buffer

* tone, 200 mVpp differential (tone_vpp)
vip sp 0 sin(0.9 {tone_vpp/4} {tone_hz})
vin sn 0 sin(0.9 {-tone_vpp/4} {tone_hz})
rip sp inp 5k
rin sn inn 5k

xdut rail 0 inp inn outp outn vcm iref en pre bw arrevo_filter

cadcp outp 0 1p
cadcn outn 0 1p

* Two tone periods after the settling time. The tone is 50 or 100 kHz, so both ripple
* frequencies are coherent in the window too. Output every 10 ns, steps of at most 20 ns: ten runs
* at slow_cold with a 5 us settling time read the same SFDR within 0.004 dB with a 10 ns limit,
* which took twice the timepoints at 200 kHz ripple.
.control
save v(outp) v(outn)
tran 10n $&tstop $&tstart 20n
let vdiff = v(outp) - v(outn)
linearize vdiff
set wr_singlescale
set wr_vecnames
wrdata sfdr_wave.txt vdiff
.endc
.end
