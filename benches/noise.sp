Arrevo output noise
.include ../netlist/arrevo_filter.spice
.include fixture.spice
.param vdd=1.8 bw=0 band_top=1meg
.csparam fstop={band_top}
.options sparse

* KLU breaks .noise, hence sparse above

vrail rail 0 {vdd}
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

* input source impedance counts in the noise
vip sp 0 dc 0.9 ac 0.5
vin sn 0 dc 0.9 ac 0.5 180
rip sp inp 5k
rin sn inn 5k

xdut rail 0 inp inn outp outn vcm iref en pre bw arrevo_filter

cadcp outp 0 1p
cadcn outn 0 1p

* The sweep stops at its last point at or below the band's top, so a 2 MHz top ends it at 1.995 MHz.
.control
noise v(outp,outn) vip dec 40 10k $&fstop 1
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
print all > noise_parts.txt
.endc
.end
