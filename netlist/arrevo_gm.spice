* Degenerated NMOS pair with cascoded PMOS loads

.subckt arrevo_gm vdd vss inp inn outp outn nbias pbias pcas cmfb

* input pair
XMinp outn inp sp vss sky130_fd_pr__nfet_01v8_lvt W=24 L=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt and wide, so the tails keep 0.1 V of margin at ss and 1.62 V
XMinn outp inn sn vss sky130_fd_pr__nfet_01v8_lvt W=24 L=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches XMinp

* tails, 12 units of 1 uA, long L for flicker
XMtailp1 sp nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailp2 sp nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailp3 sp nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailp4 sp nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailp5 sp nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailp6 sp nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailp7 sp nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailp8 sp nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailp9 sp nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailp10 sp nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailp11 sp nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailp12 sp nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailn1 sn nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailn2 sn nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailn3 sn nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailn4 sn nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailn5 sn nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailn6 sn nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailn7 sn nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailn8 sn nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailn9 sn nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailn10 sn nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailn11 sn nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtailn12 sn nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* degeneration in equal segments
XR1 sp r1 vss sky130_fd_pr__res_high_po W=2.85 L=129.35 $ 4 x 15 kOhm sets Gm = 1/(n R + 2/gm) with the body effect of the pair
XR2 r1 r2 vss sky130_fd_pr__res_high_po W=2.85 L=129.35
XR3 r2 r3 vss sky130_fd_pr__res_high_po W=2.85 L=129.35
XR4 r3 sn vss sky130_fd_pr__res_high_po W=2.85 L=129.35

* loads, 9 units on pbias and 3 on cmfb per side, long L for flicker
XMloadp1 lp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadp2 lp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadp3 lp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadp4 lp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadp5 lp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadp6 lp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadp7 lp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadp8 lp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadp9 lp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMcmfbp1 lp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMcmfbp2 lp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMcmfbp3 lp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadn1 ln pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadn2 ln pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadn3 ln pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadn4 ln pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadn5 ln pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadn6 ln pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadn7 ln pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadn8 ln pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMloadn9 ln pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMcmfbn1 ln cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMcmfbn2 ln cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMcmfbn3 ln cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* cascodes
XMcasp outp pcas lp vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 0.25 uA/um keeps VDSAT near 0.13 V at 85 C
XMcasn outn pcas ln vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches XMcasp


.ends arrevo_gm
