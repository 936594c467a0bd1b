Arrevo common-mode feedback loop gain
.include ../netlist/arrevo_filter.spice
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

* bandwidth select through a kit buffer: bw = 0 is the specification's mode, 1 the 2 Mb/s mode
vbw bwset 0 {bw*vdd}
xbw rail bwset bw bench_buffer

vip sp 0 0.9
vin sn 0 0.9
rip sp inp 5k
rin sn inn 5k

* Loop opened between each output and its sense input. The output node is far
* lower in impedance than the amplifier's gates, so voltage injection is valid.
xdut rail 0 inp inn outp outn vcm iref en pre bw midp midn lowp lown sen1p sen1n sen2p sen2n arrevo_filter_core
vj1p midp sen1p dc 0 ac 1
vj1n midn sen1n dc 0 ac 1
vj2p lowp sen2p dc 0 ac 0
vj2n lown sen2n dc 0 ac 0

cadcp outp 0 1p
cadcn outn 0 1p

* T = -v(output side)/v(sense side), common mode
.control
ac dec 40 10 1g
let loop1 = -(v(midp)+v(midn))/(v(sen1p)+v(sen1n))
let loop1_db = db(loop1)
let loop1_deg = 180/pi*cph(loop1)
meas ac dc1_db find loop1_db at=10
meas ac ugf1 when loop1_db=0
meas ac phase1 find loop1_deg at=ugf1
let pm1 = 180 + phase1
set first_margin = "$&pm1"

alter vj1p acmag=0
alter vj1n acmag=0
alter vj2p acmag=1
alter vj2n acmag=1
ac dec 40 10 1g
let loop2 = -(v(lowp)+v(lown))/(v(sen2p)+v(sen2n))
let loop2_db = db(loop2)
let loop2_deg = 180/pi*cph(loop2)
meas ac dc2_db find loop2_db at=10
meas ac ugf2 when loop2_db=0
meas ac phase2 find loop2_deg at=ugf2
let pm2 = 180 + phase2
let pm1 = $first_margin

let cmfb_pm_deg = pm1
if pm2 < pm1
  let cmfb_pm_deg = pm2
end
print pm1 pm2 cmfb_pm_deg
.endc
.end
