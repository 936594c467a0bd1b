* Differential-difference amplifier for the output common mode

.subckt arrevo_cmfb vdd vss senp senn vcm cmfb nbias pcas

* input pairs
XMsenp sense senp ta vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for gm, near weak inversion
XMrefa cmfb vcm ta vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMsenp
XMsenn sense senn tb vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMsenp
XMrefb cmfb vcm tb vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMsenp

* tails, 8 units of 1 uA
XMtaila1 ta nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtaila2 ta nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtaila3 ta nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtaila4 ta nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtaila5 ta nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtaila6 ta nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtaila7 ta nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtaila8 ta nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailb1 tb nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailb2 tb nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailb3 tb nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailb4 tb nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailb5 tb nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailb6 tb nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailb7 tb nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailb8 tb nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cascoded diode loads, 8 units each, so each CMFB quarter of a load carries 3 uA at balance
XMdiode1 dtop cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdiode2 dtop cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdiode3 dtop cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdiode4 dtop cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdiode5 dtop cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdiode6 dtop cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdiode7 dtop cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdiode8 dtop cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdiodecas cmfb pcas dtop vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode density, 0.25 uA/um, so the diode and its cascode share one VSG
XMdump1 utop sense vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdump2 utop sense vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdump3 utop sense vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdump4 utop sense vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdump5 utop sense vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdump6 utop sense vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdump7 utop sense vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdump8 utop sense vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMdumpcas sense pcas utop vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XMdiodecas

.ends arrevo_cmfb
