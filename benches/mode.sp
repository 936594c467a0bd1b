Arrevo bandwidth change through the sequencer, from a wake at bw = 0 to bw = 1
.include ../netlist/arrevo_filter.spice
.include fixture.spice
.param vdd=1.8 change=9.03u stop=21u
.csparam tchange={change}
.csparam tstop={stop}
.csparam tfinal={stop - 4e-6}

vrail rail 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref bench_iref
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 1k

* the clock runs from 0 past the change's ready, then stops
xclk clk bench_clock cycles=140

* woken at 1 us with wide low; wide rises at the change, 30 ns after a clock edge
vwake wakesrc 0 pulse(0 {vdd} 1u 2n 2n 100u 200u)
rwake wakesrc wake 1k
vwide widesrc 0 pulse(0 {vdd} {change} 2n 2n 100u 200u)
rwide widesrc wide 1k
vrst rstsrc 0 {vdd}
rrst rstsrc rst_n 1k
xseq rail clk wake wide rst_n en pre bw ready bench_sequencer

* 100 mV differential input
vip sp 0 0.95
vin sn 0 0.85
rip sp inp 5k
rin sn inn 5k

xdut rail 0 inp inn outp outn vcm iref en pre bw arrevo_filter

cadcp outp 0 1p
cadcn outn 0 1p

.control
save v(wide) v(ready) v(pre) v(bw) v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(vcmsrc) v(vcm) v(rail)
tran 5n $&tstop 0 20n
let threshold = v(rail)[0]/2

* the change, precharge's lead over bw at the pins, and ready
meas tran t_change when v(wide)=threshold rise=1
meas tran t_pre when v(pre)=threshold rise=1 from=$&tchange
meas tran t_bw when v(bw)=threshold rise=1
meas tran t_ready when v(ready)=threshold rise=1 from=$&tchange
let mode_time_us = (t_ready - t_change)*1e6
let bw_lead_ns = (t_bw - t_pre)*1e9

* errors at ready against the settled values at bw = 1
let common = (v(outp) + v(outn))/2 - v(vcmsrc)
let differential = v(outp) - v(outn)
meas tran cm_at_ready find common at=t_ready
meas tran diff_at_ready find differential at=t_ready
meas tran diff_final avg differential from=$&tfinal to=$&tstop
let mode_cm_error_mv = abs(cm_at_ready)*1e3
let mode_diff_error_mv = abs(diff_at_ready - diff_final)*1e3

* common-mode excursion of both sections from the change to ready
let common1 = abs((v(xdut.midp) + v(xdut.midn))/2 - v(vcmsrc))
let common2 = abs(common)
meas tran excursion1 max common1 from=t_change to=t_ready
meas tran excursion2 max common2 from=t_change to=t_ready
let mode_cm_excursion_mv = max(excursion1, excursion2)*1e3

print mode_time_us bw_lead_ns mode_cm_error_mv mode_diff_error_mv mode_cm_excursion_mv
set wr_singlescale
set wr_vecnames
wrdata mode_wave.txt v(wide) v(pre) v(bw) v(ready) v(outp) v(outn) v(vcm)
.endc
.end
