Arrevo wake-up from power-down through the sequencer
.include ../netlist/arrevo_filter.spice
.include fixture.spice
.param vdd=1.8

vrail rail 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref bench_iref
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 1k

* sequencer, woken at 1 us
xclk clk bench_clock
vwake wakesrc 0 pulse(0 {vdd} 1u 2n 2n 100u 200u)
rwake wakesrc wake 1k
vrst rstsrc 0 {vdd}
rrst rstsrc rst_n 1k
xseq rail clk wake rst_n en pre ready bench_sequencer

* Static 100 mV differential input from before wake to the end, so the
* output must really settle from the precharged 0 V to 100 mV.
vip sp 0 0.95
vin sn 0 0.85
rip sp inp 5k
rin sn inn 5k

xdut rail 0 inp inn outp outn vcm iref en pre arrevo_filter

cadcp outp 0 1p
cadcn outn 0 1p

.control
save v(wake) v(ready) v(outp) v(outn) v(vcmsrc) v(rail)
tran 5n 30u 0 20n
let threshold = v(rail)[0]/2
meas tran t_wake when v(wake)=threshold rise=1
meas tran t_ready when v(ready)=threshold rise=1
let t_ready_us = (t_ready - t_wake)*1e6

let common = (v(outp) + v(outn))/2 - v(vcmsrc)
let differential = v(outp) - v(outn)
meas tran cm_at_ready find common at=t_ready
meas tran diff_at_ready find differential at=t_ready
meas tran diff_final avg differential from=26u to=30u
let cm_error_mv = abs(cm_at_ready)*1e3
let diff_error_mv = abs(diff_at_ready - diff_final)*1e3
let diff_final_mv = diff_final*1e3
print t_ready_us cm_error_mv diff_error_mv diff_final_mv
.endc
.end
