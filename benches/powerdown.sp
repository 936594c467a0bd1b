Arrevo power-down current with the sequencer asleep
.include ../netlist/arrevo_filter.spice
.include fixture.spice
.param vdd=1.8 bw=0

vrail rail 0 {vdd}
vpin rail vddpin 0
vref refrail 0 {vdd}
xref refrail iref bench_iref
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 1k

* wake low; the clock runs 1 us, which the sleeping sequencer ignores, then stops
xclk clk bench_clock cycles=8
vwake wakesrc 0 0
rwake wakesrc wake 1k
vrst rstsrc 0 {vdd}
rrst rstsrc rst_n 1k

* mode request: bw = 0 is the specification's mode, 1 the 2 Mb/s mode. The sequencer
* applies it to the filter's bw pin through a kit buffer.
vwide widesrc 0 {bw*vdd}
rwide widesrc wide 1k
xseq rail clk wake wide rst_n en pre bw ready bench_sequencer

vip sp 0 0.9
vin sn 0 0.9
rip sp inp 5k
rin sn inn 5k

xdut vddpin 0 inp inn outp outn vcm iref en pre bw arrevo_filter

cadcp outp 0 1p
cadcn outn 0 1p

* macro vdd pin only; the kit inverters are on the rail ahead of vpin
.control
save i(vpin)
tran 5n 20u 0 20n
meas tran i_avg avg i(vpin) from=10u to=20u
let i_vdd_na = i_avg*1e9
print i_vdd_na
.endc
.end
