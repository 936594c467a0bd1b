* Integrator section: two transconductors on one MIM pair

.include arrevo_gm.spice
.include arrevo_cmfb.spice
.include arrevo_precharge.spice

.subckt arrevo_section vdd vss inap inan inbp inbn outp outn senp senn vcm ibn ibp en pre

* transconductors
XA vdd vss inap inan outp outn ibn ibp pcas cmfb arrevo_gm
XB vdd vss inbp inbn outp outn ibn ibp pcas cmfb arrevo_gm

* common-mode loop and precharge
XCM vdd vss senp senn vcm cmfb ibn pcas arrevo_cmfb
XPRE vdd vss outp outn vcm pre arrevo_precharge

* integrating capacitors, 6 units of about 1.7 pF per node
XCp1 outp vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCp2 outp vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCp3 outp vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCp4 outp vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCp5 outp vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCp6 outp vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCn1 outn vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCn2 outn vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCn3 outn vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCn4 outn vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCn5 outn vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCn6 outn vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29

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
XMprep ibp pcas prep vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode replica, so the diode sees the drain voltage of the loads

* cascode gate, 3 uA into a narrow diode
XMsink1 pcas ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsink2 pcas ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsink3 pcas ibn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop covers the saturation voltage of the loads plus the gate of the cascodes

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
