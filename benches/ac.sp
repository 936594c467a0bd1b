Arrevo small-signal response
.include ../netlist/arrevo_filter.spice
.include fixture.spice
.param vdd=1.8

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

* input through 5 kOhm per side
vip sp 0 dc 0.9 ac 0.5
vin sn 0 dc 0.9 ac 0.5 180
rip sp inp 5k
rin sn inn 5k

xdut rail 0 inp inn outp outn vcm iref en pre arrevo_filter

* ADC sampling capacitance
cadcp outp 0 1p
cadcn outn 0 1p

.control
* least drain-source margin over the signal-path devices
op
let headroom = 10
foreach device xs1.xa.xminp.msky130_fd_pr__nfet_01v8_lvt xs1.xa.xminn.msky130_fd_pr__nfet_01v8_lvt xs1.xa.xmtailp1.msky130_fd_pr__nfet_01v8 xs1.xa.xmtailn1.msky130_fd_pr__nfet_01v8 xs1.xa.xmloadp1.msky130_fd_pr__pfet_01v8_lvt xs1.xa.xmloadn1.msky130_fd_pr__pfet_01v8_lvt xs1.xa.xmcmfbp1.msky130_fd_pr__pfet_01v8_lvt xs1.xa.xmcmfbn1.msky130_fd_pr__pfet_01v8_lvt xs1.xa.xmcasp.msky130_fd_pr__pfet_01v8_lvt xs1.xa.xmcasn.msky130_fd_pr__pfet_01v8_lvt
  let margin = abs(@{m.xdut.xcore.$device}[vds]) - abs(@{m.xdut.xcore.$device}[vdsat])
  if margin < headroom
    let headroom = margin
  end
end
foreach device xs1.xb.xminp.msky130_fd_pr__nfet_01v8_lvt xs1.xb.xminn.msky130_fd_pr__nfet_01v8_lvt xs1.xb.xmtailp1.msky130_fd_pr__nfet_01v8 xs1.xb.xmtailn1.msky130_fd_pr__nfet_01v8 xs1.xb.xmloadp1.msky130_fd_pr__pfet_01v8_lvt xs1.xb.xmloadn1.msky130_fd_pr__pfet_01v8_lvt xs1.xb.xmcmfbp1.msky130_fd_pr__pfet_01v8_lvt xs1.xb.xmcmfbn1.msky130_fd_pr__pfet_01v8_lvt xs1.xb.xmcasp.msky130_fd_pr__pfet_01v8_lvt xs1.xb.xmcasn.msky130_fd_pr__pfet_01v8_lvt
  let margin = abs(@{m.xdut.xcore.$device}[vds]) - abs(@{m.xdut.xcore.$device}[vdsat])
  if margin < headroom
    let headroom = margin
  end
end
foreach device xs2.xa.xminp.msky130_fd_pr__nfet_01v8_lvt xs2.xa.xminn.msky130_fd_pr__nfet_01v8_lvt xs2.xa.xmtailp1.msky130_fd_pr__nfet_01v8 xs2.xa.xmtailn1.msky130_fd_pr__nfet_01v8 xs2.xa.xmloadp1.msky130_fd_pr__pfet_01v8_lvt xs2.xa.xmloadn1.msky130_fd_pr__pfet_01v8_lvt xs2.xa.xmcmfbp1.msky130_fd_pr__pfet_01v8_lvt xs2.xa.xmcmfbn1.msky130_fd_pr__pfet_01v8_lvt xs2.xa.xmcasp.msky130_fd_pr__pfet_01v8_lvt xs2.xa.xmcasn.msky130_fd_pr__pfet_01v8_lvt
  let margin = abs(@{m.xdut.xcore.$device}[vds]) - abs(@{m.xdut.xcore.$device}[vdsat])
  if margin < headroom
    let headroom = margin
  end
end
foreach device xs2.xb.xminp.msky130_fd_pr__nfet_01v8_lvt xs2.xb.xminn.msky130_fd_pr__nfet_01v8_lvt xs2.xb.xmtailp1.msky130_fd_pr__nfet_01v8 xs2.xb.xmtailn1.msky130_fd_pr__nfet_01v8 xs2.xb.xmloadp1.msky130_fd_pr__pfet_01v8_lvt xs2.xb.xmloadn1.msky130_fd_pr__pfet_01v8_lvt xs2.xb.xmcmfbp1.msky130_fd_pr__pfet_01v8_lvt xs2.xb.xmcmfbn1.msky130_fd_pr__pfet_01v8_lvt xs2.xb.xmcasp.msky130_fd_pr__pfet_01v8_lvt xs2.xb.xmcasn.msky130_fd_pr__pfet_01v8_lvt
  let margin = abs(@{m.xdut.xcore.$device}[vds]) - abs(@{m.xdut.xcore.$device}[vdsat])
  if margin < headroom
    let headroom = margin
  end
end
let headroom_mv = headroom*1e3
print headroom_mv

ac dec 40 1k 100meg
let response_db = db(v(outp) - v(outn))
meas ac passband_db find response_db at=1k
meas ac peak_db max response_db
let corner_db = passband_db - 3
meas ac f3db when response_db=corner_db fall=last
let f3db_mhz = f3db/1e6
let peaking_db = peak_db - passband_db
print f3db_mhz peaking_db
.endc
.end
