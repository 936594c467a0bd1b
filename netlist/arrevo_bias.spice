* Arrevo bias distribution

.subckt arrevo_bias vdd vss iref en ibn1 ibp1 ibn2 ibp2

* enable inverter
xinvp sleep en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L against leakage
xinvn sleep en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L against leakage

* reference switch
* The switch must pass 5 uA with ngate near 0.72 V at ss and -40 C, where only
* about 0.9 V of gate drive is left and body effect raises its threshold. In
* power-down it opens and the iref pin rises to the reference's own rail
* instead of sinking the current.
xsw iref en ngate vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for low drop at slow_cold

* power-down clamps
xclampn ngate sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only discharges the line
xclampp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only charges the line

* Every mirror below is a stacked pair with both gates on one line (ngate or
* pgate). The top device has 4x the W/L of the bottom one and holds it near
* the edge of saturation. All bottom devices then see the same drain voltage
* and the stack acts as a cascode without a separate bias line.

* NMOS reference
xnr1 nrefmid ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long L, near weak inversion
xnr2 nrefmid ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second unit for matching
xnr3 ngate ngate nrefmid vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ top, 4x the bottom W/L
xnr4 ngate ngate nrefmid vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second unit for matching

* NMOS feed to the PMOS reference
xnf1 nfeedmid ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the reference
xnf2 nfeedmid ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the reference
xnf3 pgate ngate nfeedmid vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xnf4 pgate ngate nfeedmid vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference

* NMOS outputs
xno11 nout1mid ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the reference
xno12 nout1mid ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the reference
xno13 ibp1 ngate nout1mid vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xno14 ibp1 ngate nout1mid vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xno21 nout2mid ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the reference
xno22 nout2mid ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the reference
xno23 ibp2 ngate nout2mid vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xno24 ibp2 ngate nout2mid vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference

* PMOS reference
xpr1 prefmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for VSG headroom at slow_cold
xpr2 prefmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second unit for matching
xpr3 pgate pgate prefmid vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ top, short L keeps the drain small
xpr4 pgate pgate prefmid vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second unit for matching

* PMOS outputs
xpo11 pout1mid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xpo12 pout1mid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xpo13 ibn1 pgate pout1mid vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy, little drain area on the nwell
xpo14 ibn1 pgate pout1mid vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xpo21 pout2mid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xpo22 pout2mid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xpo23 ibn2 pgate pout2mid vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xpo24 ibn2 pgate pout2mid vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference

* gate line decoupling
xdecp vdd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.4 pF to vdd, channel inverted
xdecn vss ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.8 pF to vss at the line voltage

* wire load estimates
cwng ngate vss 30f $ gate line across five stacks
cwpg pgate vss 30f $ gate line across three stacks
cwsl sleep vss 5f
cwen en vss 5f
cwref iref vss 10f
.ends arrevo_bias
