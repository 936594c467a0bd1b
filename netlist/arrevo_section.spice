* Integrator section: two transconductors on one MIM pair

.include arrevo_gm.spice
.include arrevo_cmfb.spice
.include arrevo_precharge.spice

.subckt arrevo_section vdd vss inap inan inbp inbn outp outn senp senn vcm ibn ibp en pre full

* transconductors
XA vdd vss inap inan outp outn ibn ibp pcas cmfb arrevo_gm
XB vdd vss inbp inbn outp outn ibn ibp pcas cmfb arrevo_gm

* common-mode loop and precharge
XCM vdd vss senp senn vcm cmfb ibn pcas arrevo_cmfb
XPRE vdd vss outp outn vcm pre arrevo_precharge

* Integrating capacitors: a bank of small units on each node, half of it switched.
* The fixed units' size centres the cutoff of the extracted filter at bw = 0. The switched units' size
* makes them C_node/2 + C_plate, so that with their plates floating (full low) each node keeps half its
* capacitance: C_plate is the floating plates' own capacitance, which stays on the node in series.
XCfp1 outp vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfp2 outp vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfp3 outp vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfp4 outp vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfp5 outp vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfp6 outp vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfp7 outp vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfp8 outp vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfp9 outp vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfp10 outp vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfn1 outn vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfn2 outn vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfn3 outn vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfn4 outn vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfn5 outn vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfn6 outn vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfn7 outn vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfn8 outn vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfn9 outn vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCfn10 outn vss sky130_fd_pr__cap_mim_m3_1 W=15.19 L=15.19
XCsp1 outp cswp sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsp2 outp cswp sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsp3 outp cswp sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsp4 outp cswp sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsp5 outp cswp sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsp6 outp cswp sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsp7 outp cswp sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsp8 outp cswp sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsp9 outp cswp sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsp10 outp cswp sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsp11 outp cswp sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsp12 outp cswp sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsn1 outn cswn sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsn2 outn cswn sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsn3 outn cswn sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsn4 outn cswn sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsn5 outn cswn sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsn6 outn cswn sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsn7 outn cswn sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsn8 outn cswn sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsn9 outn cswn sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsn10 outn cswn sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsn11 outn cswn sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39
XCsn12 outn cswn sky130_fd_pr__cap_mim_m3_1 W=15.39 L=15.39

* bank switches: the switched units' bottom plates to vss while full is high (bw = 0)
XMswp cswp full vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Ron 130 to 180 Ohm, so its zero with 5.7 pF stays above 150 MHz; nfet_01v8, not lvt, so it leaks little when open
XMswn cswn full vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XMswp

* plate reset under precharge, whatever bw is, so that a floating plate starts every wake and mode change
* at vss with its node at vcm
XMrstp cswp pre vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles 5.7 pF in about 5 ns
XMrstn cswn pre vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMrstp

* NMOS bias diode, 5 units
XMndiode1 nrep ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMndiode2 nrep ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMndiode3 nrep ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMndiode4 nrep ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMndiode5 nrep ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMnrep ibn vcm nrep vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair replica at vcm, so the diode sees the drain voltage of the tails

* PMOS bias diode, 5 units
XMpdiode1 prep ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMpdiode2 prep ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMpdiode3 prep ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMpdiode4 prep ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMpdiode5 prep ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMprep ibp pcas prep vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode replica at the cascode density, so the diode sees the drain voltage of the loads

* cascode gate, 9 uA into 4 load units
* Load units at 2.25 times the loads' current density drop about 0.2 V more than the loads' VSG.
* That follows the loads' VDSAT plus the cascodes' VSG over process and temperature, where the
* narrow diode used before did not.
XMsink1 pcas ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsink2 pcas ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsink3 pcas ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsink4 pcas ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsink5 pcas ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsink6 pcas ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsink7 pcas ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsink8 pcas ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsink9 pcas ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpcas1 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMpcas2 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMpcas3 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMpcas4 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=8 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* enable inverter and clamps
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMclampn ibn en_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds a line that carries no current
XMclampp ibp en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds a line that carries no current
XMclampc pcas en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds a line that carries no current
XMclampf cmfb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds a line that carries no current

* decoupling, each line to its own rail
* The cmfb line gets no decoupling cap. Its own gate load, about 2 pF of PMOS gates to vdd, already
* holds it to vdd, and more capacitance would pull the second pole of the common-mode loop down.
XMdecn vss ibn vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS cap, about 0.8 pF
XMdecp vdd ibp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS cap, about 0.8 pF
XMdecc vdd pcas vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS cap, about 0.8 pF


.ends arrevo_section
