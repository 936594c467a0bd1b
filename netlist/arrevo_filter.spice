* Arrevo filter, top level

* Core with the CMFB sense lines and section 2's nodes brought out. The stability testbench opens
* the sense lines with series sources; arrevo_filter below ties them to the integrating nodes.
.subckt arrevo_filter_core vdd vss inp inn outp outn vcm iref en pre bw midp midn lowp lown sen1p sen1n sen2p sen2n
xbias vdd vss iref en ibn1 ibp1 ibn2 ibp2 arrevo_bias

* section 1: input, and section 2 inverted
xs1 vdd vss inp inn lown lowp midp midn sen1p sen1n vcm ibn1 ibp1 en pre full1 arrevo_section

* section 2: section 1, and its own output inverted
xs2 vdd vss midp midn lown lowp lowp lown sen2p sen2n vcm ibn2 ibp2 en pre full2 arrevo_section

* bandwidth: one inverter for each section drives its bank switches, full high for bw = 0
XMbw1p full1 bw vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.5, since at 0.15 an off pfet_01v8 leaks 57 nA at ff and 85 C
XMbw1n full1 bw vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter: its load is two 6/0.15 gates and the line
XMbw2p full2 bw vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMbw1p
XMbw2n full2 bw vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMbw1n

* output buffer on section 2's nodes, biased from section 2's NMOS line
xbuf vdd vss lowp lown outp outn outp outn ibn2 arrevo_buffer

* balance for the buffer's inputs and their wiring on section 2
xcbp midp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pF
xcbn midn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matched to xcbp
.ends arrevo_filter_core

.subckt arrevo_filter vdd vss inp inn outp outn vcm iref en pre bw
xcore vdd vss inp inn outp outn vcm iref en pre bw midp midn lowp lown midp midn lowp lown arrevo_filter_core
.ends arrevo_filter
