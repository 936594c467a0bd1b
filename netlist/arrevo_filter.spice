* Arrevo filter, top level

* Core with the CMFB sense lines brought out. The stability testbench opens
* them with series sources; arrevo_filter below ties them to the outputs.
.subckt arrevo_filter_core vdd vss inp inn outp outn vcm iref en pre midp midn sen1p sen1n sen2p sen2n
xbias vdd vss iref en ibn1 ibp1 ibn2 ibp2 arrevo_bias

* section 1: input, and section 2 inverted
xs1 vdd vss inp inn outn outp midp midn sen1p sen1n vcm ibn1 ibp1 en pre arrevo_section

* section 2: section 1, and its own output inverted
xs2 vdd vss midp midn outn outp outp outn sen2p sen2n vcm ibn2 ibp2 en pre arrevo_section

* balance for the ADC's 1 pF on section 2
xcbp midp vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 497 um2, 1 pF at 2 fF/um2
xcbn midn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ matched to xcbp
.ends arrevo_filter_core

.subckt arrevo_filter vdd vss inp inn outp outn vcm iref en pre
xcore vdd vss inp inn outp outn vcm iref en pre midp midn midp midn outp outn arrevo_filter_core
.ends arrevo_filter
