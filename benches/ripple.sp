Arrevo supply ripple to differential output
.include ../netlist/arrevo_filter.spice
.include fixture.spice
.param vdd=1.8 ripple_hz=200k bw=0 settle=5u
* two ripple periods after the settling time; steps of at most 20 ns, or a fiftieth of a period
.csparam tstart={settle}
.csparam tstop={settle + 2/ripple_hz}
.csparam hmax={min(20e-9, 0.02/ripple_hz)}

* 20 mVpp sawtooth on the rail with a 2% reset, converter output resistance 0.5 Ohm
vrail railsrc 0 pwl(0 {vdd-0.01} {0.98/ripple_hz} {vdd+0.01} {1/ripple_hz} {vdd-0.01}) r=0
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

* inputs quiet at common mode
vip sp 0 0.9
vin sn 0 0.9
rip sp inp 5k
rin sn inn 5k

xdut rail 0 inp inn outp outn vcm iref en pre bw arrevo_filter

cadcp outp 0 1p
cadcn outn 0 1p

.control
save v(outp) v(outn) v(rail)
tran 2n $&tstop 0 $&hmax
meas tran rail_pp pp v(rail) from=$&tstart to=$&tstop
let differential = v(outp) - v(outn)
meas tran out_pp pp differential from=$&tstart to=$&tstop
let rejection_db = 20*log10(rail_pp/out_pp)
let out_ripple_uv = out_pp*1e6
print rejection_db out_ripple_uv
.endc
.end
