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

* start-up boost
* Each line that the reference charges has a kicker from its rail. A detector of the line's own type
* turns it off once the line is within about 0.1 V of its final value, and the reference current
* settles the rest. Every detector node is clamped in power-down, so no static current flows there.

* ngate
xngdet ngdet ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA at the final ngate, well above the pull-up
xngpu ngdet sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.4 to 1.1 uA over the corners; the kit has no valid ss model at L = 20
xngclamp ngdet sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the detector low in power-down
xngip ngkick ngdet vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 1 um against leakage in power-down
xngin ngkick ngdet vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L = 1 um against leakage in power-down
xngkick ngate ngkick vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tens of uA into 16 pF, L = 1 um against leakage

* pgate
xpgdet pgdet pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA at the final pgate
xpgpd pgdet ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.25 uA mirrored from ngate
xpgclamp pgdet en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the detector high in power-down
xpgip pgkick pgdet vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 1 um against leakage in power-down
xpgin pgkick pgdet vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L = 1 um against leakage in power-down
xpgkick pgate pgkick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of uA into 8 pF, L = 1 um against leakage

* section NMOS lines ibn1 and ibn2, detectors of the sections' own diode type
xn1det n1det ibn1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4 diode units, 4 uA at the final line
xn1pu n1det pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.4 uA mirrored from pgate
xn1clamp n1det sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the detector low in power-down
xn1ip n1kick n1det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 1 um against leakage in power-down
xn1in n1kick n1det vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L = 1 um against leakage in power-down
xn1kick ibn1 n1kick vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tens of uA into 10 pF, L = 1 um against leakage
xn2det n2det ibn2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xn1det
xn2pu n2det pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xn1pu
xn2clamp n2det sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xn1clamp
xn2ip n2kick n2det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 1 um against leakage in power-down
xn2in n2kick n2det vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L = 1 um against leakage in power-down
xn2kick ibn2 n2kick vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xn1kick

* section PMOS lines ibp1 and ibp2, detectors of the sections' own diode type
xp1det p1det ibp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=8 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 4 diode units, 4 uA at the final line
xp1pd p1det ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.25 uA mirrored from ngate
xp1clamp p1det en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the detector high in power-down
xp1ip p1kick p1det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 1 um against leakage in power-down
xp1in p1kick p1det vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L = 1 um against leakage in power-down
xp1kick ibp1 p1kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of uA into 8 pF, L = 1 um against leakage
xp2det p2det ibp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=8 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ as xp1det
xp2pd p2det ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1pd
xp2clamp p2det en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xp1clamp
xp2ip p2kick p2det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 1 um against leakage in power-down
xp2in p2kick p2det vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L = 1 um against leakage in power-down
xp2kick ibp2 p2kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1kick

* gate line decoupling
xdecp vdd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.4 pF to vdd, channel inverted
xdecn vss ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.8 pF to vss at the line voltage

.ends arrevo_bias
