Arrevo active supply current
.include ../netlist/arrevo_filter.spice
.include fixture.spice
.param vdd=1.8 bw=0

vrail rail 0 {vdd}
vpin rail vddpin 0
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

vip sp 0 0.9
vin sn 0 0.9
rip sp inp 5k
rin sn inn 5k

xdut vddpin 0 inp inn outp outn vcm iref en pre bw arrevo_filter

cadcp outp 0 1p
cadcn outn 0 1p

* from a transient, since a failed operating point would pass silently
.control
save i(vpin)
tran 5n 5u 0 20n
meas tran i_avg avg i(vpin) from=3u to=5u
let i_vdd_ua = i_avg*1e6
print i_vdd_ua
.endc
.end
