Arrevo linearity with supply ripple present
.include ../netlist/arrevo_filter.spice
.include fixture.spice
.param vdd=1.8 ripple_hz=200k

vrail railsrc 0 pulse({vdd-0.01} {vdd+0.01} 0 {0.98/ripple_hz} {0.02/ripple_hz-1p} 1p {1/ripple_hz})
rrail railsrc rail 0.5
vref refrail 0 {vdd}
xref refrail iref bench_iref
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 1k

vhi hi 0 {vdd}
xen rail hi en bench_buffer
xpre rail 0 pre bench_buffer

* 50 kHz, 200 mVpp differential
vip sp 0 sin(0.9 0.05 50k)
vin sn 0 sin(0.9 -0.05 50k)
rip sp inp 5k
rin sn inn 5k

xdut rail 0 inp inn outp outn vcm iref en pre arrevo_filter

cadcp outp 0 1p
cadcn outn 0 1p

* two tone periods after 10 us of settling; the ripple is coherent in it too
.control
save v(outp) v(outn)
tran 10n 50u 10u 10n
let vdiff = v(outp) - v(outn)
linearize vdiff
set wr_singlescale
set wr_vecnames
wrdata sfdr_wave.txt vdiff
.endc
.end
