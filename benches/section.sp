Arrevo integrator section alone, as a lossy integrator
.include ../netlist/arrevo_bias.spice
.include ../netlist/arrevo_buffer.spice
.include fixture.spice
.param vdd=1.8 bw=0

vrail rail 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref bench_iref
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 1k

vhi hi 0 {vdd}
xen rail hi en bench_buffer
xpre rail 0 pre bench_buffer

* bank select, high for the full capacitance (bw = 0)
vfull fullset 0 {(1-bw)*vdd}
xfull rail fullset full bench_buffer

xbias rail 0 iref en ibn1 ibp1 ibn2 ibp2 arrevo_bias

* input through 5 kOhm per side
vip sp 0 dc 0.9 ac 0.5
vin sn 0 dc 0.9 ac 0.5 180
rip sp inp 5k
rin sn inn 5k

* B on its own outputs, inverted, so f3db = Gm/(2 pi C)
xdut rail 0 inp inn outn outp outp outn outp outn vcm ibn1 ibp1 en pre full arrevo_section

* The next transconductor's input, as section 1's B input loads section 2 in
* the filter. A second section, itself a lossy integrator, gives that input
* its real operating point.
xload rail 0 loadn loadp outp outn loadp loadn loadp loadn vcm ibn2 ibp2 en pre full arrevo_section

* the output buffer on the section's nodes, as on section 2 in the filter, into the ADC's capacitance
xbuf rail 0 outp outn pinp pinn pinp pinn ibn1 arrevo_buffer
cadcp pinp 0 1p
cadcn pinn 0 1p

.control
ac dec 40 1k 100meg
let response_db = db(v(outp) - v(outn))
meas ac passband_db find response_db at=1k
let corner_db = passband_db - 3
meas ac f3db when response_db=corner_db fall=last
let f3db_mhz = f3db/1e6
print f3db_mhz passband_db
.endc
.end
