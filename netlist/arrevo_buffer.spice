* Output buffer: a unity-gain follower on each side, from section 2's nodes to the pins

* Each side is a single-stage OTA whose inverting gate (senp, senn) the top level ties to its output.
* The input devices and the mirror devices are stacked pairs on one gate, so the lower devices,
* which set the currents, see nearly the same drain voltage on the mirror's diode side as on its
* output side. That holds the followers' offset, which is alike on both sides and so a common-mode
* error at the pins, to about 4 mV from 1.62 V and -40 C to 1.98 V and 85 C.
.subckt arrevo_buffer vdd vss inp inn outp outn senp senn ibn

* input pairs
XMinp1 finp inp dnp vss sky130_fd_pr__nfet_01v8_lvt W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ lower, wide so its drop leaves the tail 40 mV at fs and 1.62 V
XMinp2 mirp inp finp vss sky130_fd_pr__nfet_01v8_lvt W=64 L=0.5 nf=1 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ upper, weak inversion for gm
XMfbp1 ffbp senp dnp vss sky130_fd_pr__nfet_01v8_lvt W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ matches XMinp1
XMfbp2 outp senp ffbp vss sky130_fd_pr__nfet_01v8_lvt W=64 L=0.5 nf=1 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ matches XMinp2
XMinn1 finn inn dnn vss sky130_fd_pr__nfet_01v8_lvt W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ matches XMinp1
XMinn2 mirn inn finn vss sky130_fd_pr__nfet_01v8_lvt W=64 L=0.5 nf=1 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ matches XMinp2
XMfbn1 ffbn senn dnn vss sky130_fd_pr__nfet_01v8_lvt W=96 L=0.5 nf=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ matches XMinp1
XMfbn2 outn senn ffbn vss sky130_fd_pr__nfet_01v8_lvt W=64 L=0.5 nf=1 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ matches XMinp2

* tails on section 2's NMOS bias line, which its clamp holds at vss in power-down
XMtailp dnp ibn vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 40 units' W/L, about 40 uA
XMtailn dnn ibn vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 40 units' W/L, about 40 uA

* mirrors
XMdp1 dtopp mirp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lower, small gate for a high mirror pole
XMdp2 mirp mirp dtopp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.75 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ upper, 4x the lower W/L
XMop1 otopp mirp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMdp1
XMop2 outp mirp otopp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.75 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMdp2
XMdn1 dtopn mirn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMdp1
XMdn2 mirn mirn dtopn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.75 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMdp2
XMon1 otopn mirn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMdp1
XMon2 outn mirn otopn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.75 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMdp2

* output capacitance, so that the loop keeps 60 degrees with only the pin's own wiring on it
XCcp outp vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ about 0.25 pF
XCcn outn vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ matches XCcp
.ends arrevo_buffer
