Arrevo small-signal response
.include ../netlist/arrevo_filter.spice
.include fixture.spice
.param vdd=1.8 bw=0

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

* input through 5 kOhm per side
vip sp 0 dc 0.9 ac 0.5
vin sn 0 dc 0.9 ac 0.5 180
rip sp inp 5k
rin sn inn 5k

xdut rail 0 inp inn outp outn vcm iref en pre bw arrevo_filter

* ADC sampling capacitance
cadcp outp 0 1p
cadcn outn 0 1p

.control
ac dec 40 1k 100meg
let response_db = db(v(outp) - v(outn))
meas ac passband_db find response_db at=1k
meas ac peak_db max response_db
let corner_db = passband_db - 3
meas ac f3db when response_db=corner_db fall=last
let f3db_mhz = f3db/1e6
let peaking_db = peak_db - passband_db
print f3db_mhz peaking_db
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt response_db
.endc
.end
