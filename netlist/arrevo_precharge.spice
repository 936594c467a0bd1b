* Precharge switches from the integrating nodes to vcm, and a p/n equalizer

.subckt arrevo_precharge vdd vss outp outn vcm pre

* gate drive
XMinvp pre_b pre vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, it is off through sleep and a short one leaks tens of nA hot
XMinvn pre_b pre vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L to match XMinvp

* Switches to vcm. Pre is low in sleep and the nodes float up to within a few mV of vdd, so any
* switch that leaks there carries the PMOS loads' leakage to vcm. The pfet sees no gate drive at all
* once its node is at vdd, and an lvt one (4/0.35) leaked 0.8 uA 30 mV below vdd at fs and 85 C, so it is
* standard Vt. The nfet may be lvt, because its gate then sits 0.9 V below vcm. With vcm driven to 0 V
* in sleep it would leak, and the macro then draws up to 23 nA (fs, 85 C) instead of 2 nA.
* At ss, 1.62 V and -40 C the nfet is the only switch that conducts near vcm, and the bias
* start-up lifts the common mode by about 0.3 V under precharge, so it is wide enough to bring both
* sections back within 4 mV of vcm by release.
XMpn outp pre vcm vss sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ at 16 um the cmfb lines were still 2.9% from their final value at release
XMpp outp pre_b vcm vdd sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls a node down from near vdd after sleep; at L = 0.15 it would leak 13 nA at ff and 85 C
XMnn outn pre vcm vss sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches XMpn
XMnp outn pre_b vcm vdd sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMpp

* Equalizer. Near vcm at -40 C the switches to vcm take the transconductors' differential current
* only with up to 9 mV between p and n at release, and an lvt pfet between the nodes holds them to
* about 3 mV. In sleep both of its ends float up together, so its leakage has nowhere to go.
XMeq outp pre_b outn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the old lvt switch to vcm, drawn as two 4 um halves

.ends arrevo_precharge
