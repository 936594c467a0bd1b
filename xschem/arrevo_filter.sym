v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path arrevo_filter.spice]
.include [abs_sym_path arrevo_section.spice]
.include [abs_sym_path arrevo_bias.spice]
.include [abs_sym_path arrevo_buffer.spice]
)"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -80 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} 5 -77 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vss} 5 83 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
T {inp} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
T {inn} -95 -26 0 0 0.2 0.2 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=out}
T {outp} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=outn dir=out}
T {outn} 95 -26 0 1 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcm dir=in}
T {vcm} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=iref dir=in}
T {iref} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=en dir=in}
T {en} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pre dir=in}
T {pre} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=bw dir=in}
T {bw} -95 74 0 0 0.2 0.2 {}
T {@symname} -45 -50 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
