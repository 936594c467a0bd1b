Arrevo drain-source margin of the saturated devices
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

xdut rail 0 inp inn outp outn vcm iref en pre bw arrevo_filter

cadcp outp 0 1p
cadcn outn 0 1p

* Device names are the schematic's, so this deck runs only where the section is not extracted.
* One unit of each group of identical units is read. The stacked mirrors of the bias block and the
* lower devices of the buffer's stacked pairs are left out, because they sit at the edge of
* saturation or below it by design. The input is held at rest and at both peaks of the SFDR tone.
.control
let headroom = 10
set weakest = none
foreach level 0 0.05 -0.05
  let high = 0.9 + $level
  let low = 0.9 - $level
  alter vip = $&high
  alter vin = $&low
  op

  * transconductors
  foreach part xs1.xa xs1.xb xs2.xa xs2.xb
    foreach device xminp.msky130_fd_pr__nfet_01v8_lvt xminn.msky130_fd_pr__nfet_01v8_lvt xmtailp1.msky130_fd_pr__nfet_01v8 xmtailn1.msky130_fd_pr__nfet_01v8 xmloadp1.msky130_fd_pr__pfet_01v8_lvt xmloadn1.msky130_fd_pr__pfet_01v8_lvt xmcmfbp1.msky130_fd_pr__pfet_01v8_lvt xmcmfbn1.msky130_fd_pr__pfet_01v8_lvt xmcasp.msky130_fd_pr__pfet_01v8_lvt xmcasn.msky130_fd_pr__pfet_01v8_lvt
      set path = {$part}.{$device}
      let margin = abs(@{m.xdut.xcore.$path}[vds]) - abs(@{m.xdut.xcore.$path}[vdsat])
      if margin < headroom
        let headroom = margin
        set weakest = "$path at $level V"
      end
    end
  end

  * common-mode amplifiers
  foreach part xs1.xcm xs2.xcm
    foreach device xmsenp.msky130_fd_pr__nfet_01v8_lvt xmrefa.msky130_fd_pr__nfet_01v8_lvt xmsenn.msky130_fd_pr__nfet_01v8_lvt xmrefb.msky130_fd_pr__nfet_01v8_lvt xmtaila1.msky130_fd_pr__nfet_01v8 xmtailb1.msky130_fd_pr__nfet_01v8 xmdiode1.msky130_fd_pr__pfet_01v8_lvt xmdiodecas.msky130_fd_pr__pfet_01v8_lvt xmdump1.msky130_fd_pr__pfet_01v8_lvt xmdumpcas.msky130_fd_pr__pfet_01v8_lvt
      set path = {$part}.{$device}
      let margin = abs(@{m.xdut.xcore.$path}[vds]) - abs(@{m.xdut.xcore.$path}[vdsat])
      if margin < headroom
        let headroom = margin
        set weakest = "$path at $level V"
      end
    end
  end

  * pair and cascode replicas
  foreach part xs1 xs2
    foreach device xmnrep.msky130_fd_pr__nfet_01v8_lvt xmprep.msky130_fd_pr__pfet_01v8_lvt
      set path = {$part}.{$device}
      let margin = abs(@{m.xdut.xcore.$path}[vds]) - abs(@{m.xdut.xcore.$path}[vdsat])
      if margin < headroom
        let headroom = margin
        set weakest = "$path at $level V"
      end
    end
  end

  * output buffer
  foreach device xminp2.msky130_fd_pr__nfet_01v8_lvt xmfbp2.msky130_fd_pr__nfet_01v8_lvt xminn2.msky130_fd_pr__nfet_01v8_lvt xmfbn2.msky130_fd_pr__nfet_01v8_lvt xmtailp.msky130_fd_pr__nfet_01v8 xmtailn.msky130_fd_pr__nfet_01v8 xmdp2.msky130_fd_pr__pfet_01v8_lvt xmop2.msky130_fd_pr__pfet_01v8_lvt xmdn2.msky130_fd_pr__pfet_01v8_lvt xmon2.msky130_fd_pr__pfet_01v8_lvt
    set path = xbuf.{$device}
    let margin = abs(@{m.xdut.xcore.$path}[vds]) - abs(@{m.xdut.xcore.$path}[vdsat])
    if margin < headroom
      let headroom = margin
      set weakest = "$path at $level V"
    end
  end
end

let headroom_mv = headroom*1e3
echo weakest device $weakest
print headroom_mv
.endc
.end
