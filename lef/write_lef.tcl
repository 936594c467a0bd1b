# LEF abstract of the Arrevo macro, written by Magic from the top GDS:
# LEF_GDS=build/gds/arrevo_filter.gds LEF_OUT=build/lef/arrevo_filter.lef magic -dnull -noconsole -rcfile <sky130A.magicrc> lef/write_lef.tcl (make lef runs it)

gds readonly true
gds read $env(LEF_GDS)
load arrevo_filter
select top cell

# pins from the labels, with their use and direction
port makeall
foreach name {inp inn vcm iref en pre bw} { port $name class input }
foreach name {outp outn} { port $name class output }
port vdd class inout
port vdd use power
port vss class inout
port vss use ground

# everything but the pins is obstruction
lef write $env(LEF_OUT) -hide
quit -noprompt
