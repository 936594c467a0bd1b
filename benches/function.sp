Arrevo whole-filter function from power-down through the sequencer
.include ../netlist/arrevo_filter.spice
.include fixture.spice
.param vdd=1.8 bw=0

vrail rail 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref bench_iref
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 1k

* the clock runs 12 us, past ready at 8.75 us, then stops
xclk clk bench_clock cycles=96
vwake wakesrc 0 pulse(0 {vdd} 1u 2n 2n 100u 200u)
rwake wakesrc wake 1k
vrst rstsrc 0 {vdd}
rrst rstsrc rst_n 1k

* mode request: bw = 0 is the specification's mode, 1 the 2 Mb/s mode. The sequencer
* applies it to the filter's bw pin through a kit buffer.
vwide widesrc 0 {bw*vdd}
rwide widesrc wide 1k
xseq rail clk wake wide rst_n en pre bw ready bench_sequencer

* 50 kHz and 2 MHz, 100 mVpp differential each
vip sp 0 dc 0.9 sin(0.9 0.025 50k)
vip2 sp2 sp sin(0 0.025 2meg)
vin sn 0 dc 0.9 sin(0.9 -0.025 50k)
vin2 sn2 sn sin(0 -0.025 2meg)
rip sp2 inp 5k
rin sn2 inn 5k

xdut rail 0 inp inn outp outn vcm iref en pre bw arrevo_filter

cadcp outp 0 1p
cadcn outn 0 1p

* one 50 kHz period, well after ready, which holds 40 periods of 2 MHz
.control
save v(outp) v(outn) v(ready) v(rail)
tran 10n 40u 20u 10n
meas tran ready_min min v(ready) from=20u to=40u
meas tran rail_max max v(rail) from=20u to=40u
let ready_level = ready_min/rail_max
print ready_level
let vdiff = v(outp) - v(outn)
linearize vdiff
set wr_singlescale
set wr_vecnames
wrdata function_wave.txt vdiff
.endc
.end
