* Precharge switches from the integrating nodes to vcm

.subckt arrevo_precharge vdd vss outp outn vcm pre

* gate drive
XMinvp pre_b pre vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, it is off through sleep and a short one leaks tens of nA hot
XMinvn pre_b pre vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L to match XMinvp

* transmission gates, lvt to conduct at 0.9 V from a 1.62 V gate
XMpn outp pre vcm vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, a few fF on the node when off
XMpp outp pre_b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, a few fF on the node when off
XMnn outn pre vcm vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMpn
XMnp outn pre_b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMpp

.ends arrevo_precharge
