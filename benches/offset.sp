Arrevo differential output offset, inputs at common mode
.include ../netlist/arrevo_filter.spice
.include fixture.spice
.param vdd=1.8 bw=0 settle=0 release=2u
.csparam settle={settle}
.csparam average_from={settle - 1u}
.csparam held_at={release - 100n}

vrail rail 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref bench_iref
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 1k

* en high and pre low through kit buffers, as in the ripple testbench. The operating point takes the
* source's dc value, so pre is low there, while the transient check starts from precharge and
* releases it at `release`.
vhi hi 0 {vdd}
xen rail hi en bench_buffer
vpreset preset 0 dc 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
xpre rail preset pre bench_buffer

* bandwidth select through a kit buffer: bw = 0 is the specification's mode, 1 the 2 Mb/s mode
vbw bwset 0 {bw*vdd}
xbw rail bwset bw bench_buffer

* inputs quiet at common mode through the source resistors
vip sp 0 0.9
vin sn 0 0.9
rip sp inp 5k
rin sn inn 5k

xdut rail 0 inp inn outp outn vcm iref en pre bw arrevo_filter

cadcp outp 0 1p
cadcn outn 0 1p

* The operating point gives the offset. With settle > 0 the deck also releases precharge in a
* transient and prints the offset averaged over its last microsecond, which must agree with it.
.control
save v(outp) v(outn) v(vcmsrc)
op
let offset_mv = (v(outp) - v(outn))*1e3
let common_mv = ((v(outp) + v(outn))/2 - v(vcmsrc))*1e3
print offset_mv common_mv
if $&settle > 0
  tran 5n $&settle 0 20n
  let differential = v(outp) - v(outn)
  meas tran diff_held find differential at=$&held_at
  meas tran diff_final avg differential from=$&average_from to=$&settle
  let held_offset_mv = diff_held*1e3
  let tran_offset_mv = diff_final*1e3
  print held_offset_mv tran_offset_mv
end
.endc
.end
