Arrevo bias block start-up into two sections' bias loads
.include ../netlist/arrevo_bias.spice
.include fixture.spice
.param vdd=1.8

* eight tail units of 1.5/10 on one NMOS gate line, drains at a quiet node
.subckt bench_tails gate drain vss
xm1 drain gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2 drain gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3 drain gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4 drain gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm5 drain gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm6 drain gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm7 drain gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm8 drain gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends bench_tails

* nine PMOS load units of 2.4/8 on one PMOS gate line
.subckt bench_loads gate drain vdd
xm1 drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm2 drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm3 drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm4 drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm5 drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm6 drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm7 drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm8 drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm9 drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends bench_loads

* What one section hangs on its ibn and ibp lines: the bias diodes with their replicas, the pcas
* generator that the PMOS replica waits for, the decaps and clamps, and the gates of the tails
* (24 per transconductor, 16 in the CMFB amplifier) and of the PMOS loads (18 per transconductor).
* The tails' and loads' drains sit on quiet nodes near their operating points.
.subckt bench_section_bias vdd vss ibn ibp en vcm
xenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclampn ibn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampp ibp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampc pcas en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS diode and pair replica
xnd1 nrep ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnd2 nrep ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnd3 nrep ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnd4 nrep ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnd5 nrep ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnrep ibn vcm nrep vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS diode and cascode replica
xpd1 prep ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpd2 prep ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpd3 prep ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpd4 prep ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpd5 prep ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xprep ibp pcas prep vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pcas: nine sinks into four load units
xs1 pcas ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2 pcas ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs3 pcas ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs4 pcas ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs5 pcas ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs6 pcas ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs7 pcas ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs8 pcas ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs9 pcas ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc1 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpc2 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpc3 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpc4 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38

* decaps
xdecn vss ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecp vdd ibp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecc vdd pcas vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gates on the lines
vtail tail vss 0.35
xt1 ibn tail vss bench_tails
xt2 ibn tail vss bench_tails
xt3 ibn tail vss bench_tails
xt4 ibn tail vss bench_tails
xt5 ibn tail vss bench_tails
xt6 ibn tail vss bench_tails
xt7 ibn tail vss bench_tails
xt8 ibn tail vss bench_tails
vload vdd load 0.3
xl1 ibp load vdd bench_loads
xl2 ibp load vdd bench_loads
xl3 ibp load vdd bench_loads
xl4 ibp load vdd bench_loads
.ends bench_section_bias

vrail rail 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref bench_iref
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 1k

* en rises at 1 us with 1 ns edges, onto the rail through the kit inverters
ven ensrc 0 pulse(0 {vdd} 1u 1n 1n 100u 200u)
xen rail ensrc en bench_buffer

xdut rail 0 iref en ibn1 ibp1 ibn2 ibp2 arrevo_bias
xs1 rail 0 ibn1 ibp1 en vcm bench_section_bias
xs2 rail 0 ibn2 ibp2 en vcm bench_section_bias

* Each line is read against its own rail. Its final value is the mean of the last microsecond, and it
* has settled at the last crossing of a band of 2% around that value.
.control
save v(en) v(rail) v(ibn1) v(ibn2) v(ibp1) v(ibp2)
tran 2n 8u 0 5n
let threshold = v(rail)[0]/2
meas tran t_en when v(en)=threshold rise=1
let ibn1_line = v(ibn1)
let ibn2_line = v(ibn2)
let ibp1_line = v(rail) - v(ibp1)
let ibp2_line = v(rail) - v(ibp2)
let settle_us = 0
foreach line ibn1 ibn2 ibp1 ibp2
  meas tran final avg {$line}_line from=7u to=8u
  let band = abs({$line}_line - final) - 0.02*final
  meas tran t_last when band=0 cross=last
  let settle = (t_last - t_en)*1e6
  let settle_{$line}_us = settle
  let final_{$line}_v = final
  if settle > settle_us
    let settle_us = settle
  end
end
print settle_us settle_ibn1_us settle_ibn2_us settle_ibp1_us settle_ibp2_us
print final_ibn1_v final_ibn2_v final_ibp1_v final_ibp2_v
.endc
.end
