Arrevo output buffer, loop gain of each follower
.include ../netlist/arrevo_buffer.spice
.param vdd=1.8 cload=1p

vrail rail 0 {vdd}
vref refrail 0 {vdd}
xref refrail ibn bench_iref_sink
vcm vcm 0 0.9

* section 2's NMOS bias diode, 5 units of 1 uA with its pair replica
.subckt bench_ndiode ibn vcm
xd1 nrep ibn 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd2 nrep ibn 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd3 nrep ibn 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd4 nrep ibn 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd5 nrep ibn 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep ibn vcm nrep 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bench_ndiode

* 5 uA from a kit pfet mirror on its own rail
.subckt bench_iref_sink rail out
xmd gate gate rail rail sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo out gate rail rail sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
iset gate 0 5u
.ends bench_iref_sink
xdiode ibn vcm bench_ndiode

* section 2's nodes through the output resistance of its transconductors
rsp vcm inp 100k
rsn vcm inn 100k
csp inp 0 10p
csn inn 0 10p

* loop opened at each sense gate: voltage injection, then current injection (Middlebrook)
xdut rail 0 inp inn outp outn senp senn ibn arrevo_buffer
vinjp senp outp dc 0 ac 1
vinjn senn outn dc 0 ac 1
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
ac dec 40 1k 10g
let tvp = -v(outp)/v(senp)
let tvn = -v(outn)/v(senn)
set tv_saved = 1
let tv_p_re = real(tvp)
let tv_p_im = imag(tvp)
let tv_n_re = real(tvn)
let tv_n_im = imag(tvn)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
ac dec 40 1k 10g
let tvp2 = ac1.tv_p_re + j(ac1.tv_p_im)
let tvn2 = ac1.tv_n_re + j(ac1.tv_n_im)
let tip = (1 + i(vinjp))/(-i(vinjp))
let tin = (1 + i(vinjn))/(-i(vinjn))
let tp = (tvp2*tip - 1)/(tvp2 + tip + 2)
let tn = (tvn2*tin - 1)/(tvn2 + tin + 2)
let tp_db = db(tp)
let tn_db = db(tn)
let tp_deg = 180/pi*cph(tp)
let tn_deg = 180/pi*cph(tn)
meas ac dc_gain_db find tp_db at=1k
meas ac ugf_p when tp_db=0
meas ac ugf_n when tn_db=0
meas ac phase_p find tp_deg at=ugf_p
meas ac phase_n find tn_deg at=ugf_n
let pm_p = 180 + phase_p
let pm_n = 180 + phase_n
let buffer_pm_deg = pm_p
if pm_n < pm_p
  let buffer_pm_deg = pm_n
end
let ugf_mhz = ugf_p/1e6
print pm_p pm_n buffer_pm_deg ugf_mhz
.endc
.end
