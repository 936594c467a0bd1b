Arrevo wake-up from power-down through the sequencer
.include ../netlist/arrevo_filter.spice
.include fixture.spice
.param vdd=1.8 bw=0 stop=30u
.csparam tstop={stop}
.csparam tfinal={stop - 4e-6}
.csparam tlast={stop - 1e-6}

vrail rail 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref bench_iref
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 1k

* sequencer, woken at 1 us; the clock runs 12 us, past ready at 8.75 us, then stops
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

* Static 100 mV differential input from before wake to the end, so the
* output must really settle from the precharged 0 V to 100 mV.
vip sp 0 0.95
vin sn 0 0.85
rip sp inp 5k
rin sn inn 5k

xdut rail 0 inp inn outp outn vcm iref en pre bw arrevo_filter

cadcp outp 0 1p
cadcn outn 0 1p

* The bias lines are read by net name, so the deck runs on the extracted section too. PMOS lines
* are read against the rail, since their source-gate voltage sets the current.
.control
save v(wake) v(en) v(ready) v(pre) v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(vcmsrc) v(rail)
save v(xdut.xcore.ibn1) v(xdut.xcore.ibn2) v(xdut.xcore.ibp1) v(xdut.xcore.ibp2)
save v(xdut.xcore.xs1.pcas) v(xdut.xcore.xs2.pcas) v(xdut.xcore.xs1.cmfb) v(xdut.xcore.xs2.cmfb)
tran 5n $&tstop 0 20n
let threshold = v(rail)[0]/2
meas tran t_wake when v(wake)=threshold rise=1
meas tran t_release when v(pre)=threshold fall=1
meas tran t_ready when v(ready)=threshold rise=1
let t_ready_us = (t_ready - t_wake)*1e6
let t_release_us = (t_release - t_wake)*1e6

* settling at ready
let common = (v(outp) + v(outn))/2 - v(vcmsrc)
let differential = v(outp) - v(outn)
meas tran cm_at_ready find common at=t_ready
meas tran diff_at_ready find differential at=t_ready
meas tran diff_final avg differential from=$&tfinal to=$&tstop
let cm_error_mv = abs(cm_at_ready)*1e3
let diff_error_mv = abs(diff_at_ready - diff_final)*1e3
let diff_final_mv = diff_final*1e3

* common mode from release to ready, both sections
let common1 = abs((v(xdut.midp) + v(xdut.midn))/2 - v(vcmsrc))
let common2 = abs(common)
meas tran excursion1 max common1 from=t_release to=t_ready
meas tran excursion2 max common2 from=t_release to=t_ready
let cm_excursion_mv = max(excursion1, excursion2)*1e3

* bias lines at release against their last microsecond
let line1 = v(xdut.xcore.ibn1)
let line2 = v(xdut.xcore.ibn2)
let line3 = v(rail) - v(xdut.xcore.ibp1)
let line4 = v(rail) - v(xdut.xcore.ibp2)
let line5 = v(rail) - v(xdut.xcore.xs1.pcas)
let line6 = v(rail) - v(xdut.xcore.xs2.pcas)
let line7 = v(rail) - v(xdut.xcore.xs1.cmfb)
let line8 = v(rail) - v(xdut.xcore.xs2.cmfb)
let bias_settled_pct = 0
foreach line line1 line2 line3 line4 line5 line6 line7 line8
  meas tran at_release find $line at=t_release
  meas tran settled avg $line from=$&tlast to=$&tstop
  let error = abs(at_release - settled)/settled*100
  if error > bias_settled_pct
    let bias_settled_pct = error
  end
end

print t_ready_us t_release_us cm_error_mv diff_error_mv diff_final_mv cm_excursion_mv bias_settled_pct
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(wake) v(en) v(pre) v(ready) v(outp) v(outn) v(vcmsrc)
.endc
.end
