# Arrevo

Arrevo is a hard macro for the receive baseband of a Bluetooth Low Energy radio on SKY130. It is a second-order, fully differential gm-C lowpass with its -3 dB point near 0.5 MHz. It runs straight from the rail of a PFM boost converter, with no LDO in between, and rejects the converter's ripple itself. Every signal path is differential and each integrator node has its own common-mode feedback, so the ripple reaches the signal only as common mode. Matched devices then keep that common mode from turning differential.

The filter is two identical integrator sections. Each section is a pair of equal transconductors (res_high_po-degenerated NMOS pairs with cascoded pfet_01v8_lvt loads) summing into one cap_mim_m3_1 bank a side (22 units near 0.5 pF, about 10.6 pF), with its own differential-difference CMFB amplifier and precharge switches. The bw pin selects the 2 Mb/s mode of BLE 5: at bw = 1 the switched half of each bank floats, so the cutoff doubles to about 0.94 MHz at tt while Gm, current and Q stay. An output buffer, a unity-gain follower on each side, drives the pins, so a SAR ADC's switched sampling capacitor loads the buffer and not section 2. A bias block mirrors the 5 uA reference into both sections, brings every gate line up within about 1.3 us through start-up kickers that switch themselves off, and opens the reference path in power-down. A SystemVerilog sequencer on the 8 MHz chip clock wakes the filter and changes its bandwidth under precharge. The whole macro is drawn: two placements of the drawn section, the drawn bias block, the drawn buffer and a top level with the balance MIMs, its wiring, a supply ring and pins at its edge.

```
                section 1                        section 2          buffer
             +---------------+                +---------------+    +------+
 inp, inn -->| A             |   midp, midn   | A             |--+-| x1   |--> outp, outn
  (5 kOhm)   |           out |-------+------->|           out |  | +------+    (SAR ADC, 1 pF a side)
         +-->| B, inverted   |       |        | B, inverted   |<-+
         |   +---------------+   0.1 pF MIM   +---------------+  |
         |                       a side                          |
         +-------------------------------------------------------+

 iref --> arrevo_bias --> ibn, ibp to each section; section 2's ibn line also feeds the buffer's tails
 bw --> one inverter a section --> full, the bank switches of that section
 wake, wide, clk --> arrevo_sequencer --> en, pre, bw (through kit inverters), ready
```

With equal Gm on all four transconductors and node capacitance C, the response is w0^2/(s^2 + s w0/Q + w0^2) with w0 = 2 Gm/C and Q = 1, so the -3 dB point sits at 1.272 f0 with about 1 dB of peaking (0.9 dB in the extracted macro, whose loaded Q is near 0.92). The kit's resistor and MIM corners and their temperature coefficients move the cutoff by nearly the whole window, so the MIM size is chosen on the extracted macro to keep at least 3% at both ends of the specification's window. The ac testbench gives 0.4674 MHz at tt and 27 C, and 0.9367 MHz at bw = 1.

## Ports

| Port | Direction | Edge of the macro | Description |
|---|---|---|---|
| vdd | supply | right, y 248.2 to 258.2 um (met4 and met5), and the inner ring | 1.62 to 1.98 V plus ripple |
| vss | supply | the outer ring on every edge (met4 and met5) | ground |
| inp, inn | input | left, y 408.3 and 411.1 um (met3) | differential input at common mode vcm, from a 5 kOhm source per side |
| outp, outn | output | top, x 351.3 and 332.1 um (met3) | buffered differential output at common mode vcm, characterised into a SAR ADC's 1 pF sampling capacitor per side at up to 16 MS/s |
| vcm | input | bottom, x 212.5 um (met3) | common-mode reference, 0.9 V, from a 1 kOhm source |
| iref | input | bottom, x 328.0 um (met3) | 5 uA reference current flowing into the pin |
| en | input | bottom, x 208.3 um (met3) | 1 enables the bias, 0 is power-down |
| pre | input | bottom, x 209.7 um (met3) | 1 holds every integrator node at vcm and every floating plate at vss |
| bw | input | bottom, x 205.5 um (met3) | 0 for the 1 Mb/s mode (0.35 to 0.65 MHz), 1 for the 2 Mb/s mode (0.70 to 1.30 MHz). Change it only while pre is high. |

Positions are the left or lower edge of each 0.6 um pin, from the macro's lower-left corner. The LEF abstract is [lef/arrevo_filter.lef](lef/arrevo_filter.lef), written by Magic from the top GDS by `make lef` (lef/write_lef.tcl). A chip's xschem schematic places the macro with [xschem/arrevo_filter.sym](xschem/arrevo_filter.sym), which netlists against netlist/arrevo_filter.spice and includes the section, bias and buffer netlists. Add the project's xschem/ and netlist/ folders to XSCHEM_LIBRARY_PATH.

## ADC interface

A SAR ADC connects its sampling capacitor to each output for the track phase and returns it to its own common mode for the conversion, so every sample takes a charge from the output. Driven straight from section 2, that load cost 0.5, 1.1, 2.1 and 3.9 dB of a 400 kHz tone at 2, 4, 8 and 16 MS/s at tt, and moved the slow end of the cutoff out of the window at 8 MS/s. arrevo_buffer therefore sits between section 2's nodes and the pins. Each side is a single-stage OTA with an NMOS input, its output tied to its inverting gate. The input devices and the mirror devices are stacked pairs on one gate, so the devices that set the currents see nearly the same drain voltage on both branches, and the followers' offset, which is a common-mode error at the pins, stays within 4 mV over the corners without mismatch. The tails mirror section 2's NMOS bias line, so the buffer draws about 80 uA when enabled and is off in power-down, when that line is clamped. A 0.25 pF MIM on each output keeps the loop stable while the ADC's capacitor is switched away. Section 1's outputs carry a 0.1 pF MIM a side, which balances the buffer's inputs and their wiring on section 2.

`benches/sar.sp` places a SAR front end of kit switches and 1 pF MIMs on the pins, clocked at 16 MS/s through kit inverters, and `tools/sar.py` fits the 400 kHz tone to the capacitor voltage at the end of each track phase. The droop is the static 1 pF's ac gain less the sampled gain. [doc/sar_droop.md](doc/sar_droop.md) gives it against the sample rate from `make sar-sweep`.

## Results

The [datasheet](doc/datasheet.md) gives every row with its corner and source, the main curves and the model's parameters. The figures below come from a clean clone's CI at commit 3b4490e (signoff 1.6c, 2026-12-24), in which every configuration ended SIGNOFF PASS. A clean clone's CI at 042f8fd, after the sequencer's clear changed, again passed every configuration and read every row's worst figure the same. The sequencer benches from time zero and the sixth planted fault below come from that run. Every bench on arrevo_filter simulates the whole extracted macro (Magic, capacitance only, flat), buffer included, and the benches' kit inverters are the kit's extracted layout. The stability bench opens the loop at the sense ports, which the flat macro joins to the outputs, so it runs arrevo_filter_core from the schematic with the section, bias block and buffer extracted and leaves out the top level's own wiring (about 100 fF on each integrating node).

`signoff run signoff/arrevo.toml` holds the specification at bw = 0. Its mismatch rows use 10 (ripple) and 5 (SFDR) fixed-seed samples at each corner and ripple frequency. `signoff run signoff/wide.toml` holds the 2 Mb/s mode at bw = 1 to the project's own limits, which are the specification's with the bandwidth doubled: the cutoff window becomes 0.70 to 1.30 MHz, the noise band 10 kHz to 2 MHz with a limit of 283 uV, the SFDR tone 100 kHz and the SAR tone 800 kHz. Its ripple and SFDR rows use 5 fixed-seed samples at each corner and ripple frequency, for CI time. Its transient benches settle for half as long as at bw = 0, since the filter's time constants halve. Its cutoff row also runs at the five crossings of the crossings configuration on the extracted macro, and its mode change rows at all eight of its corners.

| Row | Limit, bw = 0 | Worst, bw = 0 | Limit, bw = 1 | Worst, bw = 1 |
|---|---|---|---|---|
| -3 dB cutoff, untrimmed, at -40, 27 and 85 C | 0.35 to 0.65 MHz | 0.3616 and 0.6225 MHz | 0.70 to 1.30 MHz | 0.7266 and 1.2286 MHz (crossings 0.7266 to 1.2252) |
| ripple rejection, 20 mVpp sawtooth at 200 kHz and 2.8 MHz | at least 40 dB (stretch 50) | 66.4 dB | at least 40 dB | 66.4 dB |
| SFDR, 200 mVpp, with ripple | at least 40 dB at 50 kHz | 61.2 dB | at least 40 dB at 100 kHz | 62.4 dB |
| output noise (.noise estimate) | at most 200 uV, 10 kHz to 1 MHz | 154.3 uV | at most 283 uV, 10 kHz to 2 MHz | 212.7 uV |
| enable to ready | at most 10 us | 7.75 us | at most 10 us | 7.75 us |
| common mode at ready, at the buffered pins | at most 10 mV | 4.71 mV | at most 10 mV | 4.71 mV |
| differential error at ready | at most 2 mV | 0.25 mV | at most 2 mV | 0.0007 mV |
| change of wide to ready, bw = 0 to 1, at -40, 27 and 85 C | | | at most 10 us | 7.72 us |
| common mode, differential error at ready after the change | | | at most 10 mV, 2 mV | 4.73 mV, 0.0017 mV |
| common-mode excursion from the change to ready | | | at most 100 mV | 11.2 mV |
| precharge's lead over bw at the pins (tt) | | | at least 62.5 ns | 121.2 ns |
| power-down current, fast_hot | at most 100 nA (stretch 20) | 1.95 nA | at most 100 nA | 2.30 nA |
| power-down current at 85 C, every process and supply end (crossings, schematic) | at most 100 nA (target 30) | 1.92 nA | | |
| active current, tt | at most 450 uA | 254 uA | at most 450 uA | 254 uA |
| 50 kHz over 2 MHz, whole filter woken by its sequencer | at least 18 dB | 25.2 dB (28.9 dB at tt) | | |
| CMFB phase margin | at least 45 deg | 72.4 deg | at least 45 deg (target 60) | 57.0 deg |
| SAR droop at 16 MS/s (the project's own row) | at most 0.2 dB, 400 kHz | 0.111 dB | at most 0.2 dB, 800 kHz | 0.106 dB |
| model cutoff against the transistors | at most 5% | 0.24% | at most 5% | 0.41% |
| model's ripple rejection less the transistors' worst seed, 200 kHz and 2.8 MHz | at most 1 dB | -0.63 dB | at most 1 dB | -0.58 dB |
| sequencer benches around the model and from time zero, failed checks; unknown outputs after reset | 0; 0 | 0; 0 | | |
| sequencer setup and hold slack, 5% derate | at least 0 ns | 5.63 and 0.156 ns | | |
| sequencer routing and antenna violations | 0 | 0 | | |

Against the macro before the sleep and mode changes (commit 2f47c78), power-down fell from 20.3 to 1.95 nA at fast_hot and from 63.4 to 1.92 nA at the worst process, because precharge is now low in sleep and its switches no longer leak there. Their wider NMOS devices and the new equaliser add capacitance to each node: the cutoff fell by about 0.4% (3.3% and 4.2% inside the window's ends, 3.8% and 3.8% before), SFDR fell from 63.9 to 61.2 dB at bw = 0 (between those runs the supply sawtooth also became a repeating PWL, which read the same SFDR in the one run compared; the cause was not isolated further), ripple rejection rose from 64.6 to 66.4 dB, and the model's cutoff error stayed at 0.24%. At each wake the precharge now pulls the four integrating nodes from where they floated in sleep (near vdd hot, 0.4 to 0.6 V cold) to vcm through the vcm pin, which steps by up to +683 mV (fast_hot, 85 C) or -429 mV (slow_cold, -40 C) through the benches' 1 kOhm source and is back within 1 mV about 0.5 us later, well before the release at 3.25 us. At bw = 1 the CMFB loop crosses over at about 1.6 MHz and keeps 57.0 degrees at fast_hot, which meets the 45 degree row but misses the plan's 60 degree target (signoff/pending says so). In power-down the buffer's outputs are not held and drift up towards vdd. They return to vcm about 1 us after en rises, before precharge is released, so the pins carry no valid level until then.

The arrevo configuration plants six faults, each a patch applied to a copy: the bias block's PMOS power-down clamp joined to the NMOS gate line in its netlist and its layout script (caught by the power-down row at 73 uA), section 1's balance MIMs left at their old 1 pF size in the top level's netlist and layout script (caught by the model's cutoff agreement at 6.2%), the buffer's p-side tail at a quarter of its width in its netlist and layout script (caught by the SAR droop row at slow_cold and 85 C, 0.456 dB), the sequencer's ready count cut from 44 to 30 (caught by the sequencer's benches with 36 failed checks, 28 around the model and 8 from time zero, in the CI run at 5077c3b), the sequencer applying bw one cycle early, with precharge's rise (caught by the sequencer's bench with 19 failed checks), and the sequencer's clear driven by a continuous assignment, which leaves its flip-flops unknown when wake is low from time zero (caught by the reset row with 21 unknown outputs). The wide configuration plants the bank's drivers taking bw un-inverted, in the top level's netlist and layout script, so that bw = 1 keeps the full capacitance (its cutoff row catches it at 0.3616 to 0.6225 MHz), and the same early-bw sequencer, which its precharge lead row catches at -4.3 ns. Each circuit fault stays LVS-clean, so the extracted figure is the one that moves.

`signoff run signoff/macro.toml` passes KLayout's and Magic's DRC, Netgen's LVS and the extraction of the section, the bias block, the buffer and the whole macro, checks the LEF abstract against the layout and a fresh copy of it, and holds the whole extracted macro to the specification's 40 dB of ripple rejection with no mismatch, in both modes, which is the layout's own symmetry. At tt it reads 107.7 and 106.9 dB at bw = 0 (105.7 dB worst, fast_hot at 2.8 MHz) and 100.1 and 98.9 dB at bw = 1 (97.2 dB worst, fast_hot at 2.8 MHz), against a target of 90 dB. Its planted fault, the crossover tapping both B-input lines from outp, is caught by LVS. `signoff run signoff/buffer.toml` passes the buffer's DRC, LVS and extraction and holds each follower's phase margin to at least 60 degrees into 1 pF and into 10 fF. `signoff run signoff/bias.toml` passes the bias block's DRC, LVS and extraction and holds every output line to within 2% of its final value at most 1.5 us after en rises. `signoff run signoff/section.toml` holds one section alone as a lossy integrator, driving the buffer as section 2 does, to its share of the cutoff window (0.2957 to 0.5080 MHz against 0.2751 to 0.511 MHz, extracted, 0.6% inside the fast end) and catches a planted layout fault (one fixed outn unit joined to an outp line) by LVS.

`signoff run signoff/crossings.toml` runs the shortest benches at the crossings of the specification's ranges, with every block schematic so that the headroom testbench can read device margins. Its least drain-source margin over the saturated devices of both sections and the buffer, at rest and at both peaks of the SFDR tone, was 48.2 mV (a tail of section 1 at fs, 1.62 V, 85 C, against 40 mV), the common mode at ready at the pins was 5.18 mV at worst (ff, 1.98 V, -40 C), the CMFB loop kept 72.9 degrees at bw = 0 and 57.4 degrees at bw = 1, the buffer 62.7 degrees, and its wake and SFDR rows held with the margins given in the datasheet. It also runs the power-down bench at 85 C for ff, fs, sf, ss and tt at 1.62 and 1.98 V, against the specification's 100 nA and the project's 30 nA target: every process reads 1.47 to 1.92 nA (ff at 1.98 V the highest; fs read 63.4 nA before precharge was released in sleep). Its schematic lacks the floating plates' own capacitance and the nodes' wiring, which are a larger share of each node at bw = 1, so the bw = 1 cutoff at the crossings runs in the wide configuration instead.

CI on a clean clone with 8 cores took 25.3 minutes and 144.7 core-minutes of user time at commit 3b4490e, within the 30 minutes and 150 core-minutes that it should keep to, with little to spare. The benches' chip clock stops once the sequencer has no more use for it and its node has no capacitor of its own, the ripple window is two ripple periods after 5 us, the supply sawtooth is a repeating PWL, and the SFDR transient takes steps of up to 20 ns; the design notes give the timepoints that each cost.

## Layout

The macro is 656.7 x 506.4 um (0.333 mm2). Section 1 sits on the left as drawn and section 2 on the right, mirrored, so that both B inputs face each other across a 10 um gap. The bias block sits at the bottom centre under a routing channel that carries vcm, en, pre, the bias currents and each section's own bank line to its left channel. The two bank drivers, one inverter for each section, sit left of the bottom pins beside the bw pin. Section 2's outputs run up its right channel into the buffer, which sits at the top of the gap on the axis between them, and across to both B inputs, where the inversion is one symmetric crossover with one via on each line. The buffer's outputs go straight up to the pins, each joined to its sense gate over the buffer's top edge. Section 2's NMOS bias line reaches the buffer's tails up the gap, between the two sections' outer vss trunks. Section 1's outputs cross over the B-input bundle, under which a met5 vss cover lies, and over section 2's MIM array on met5 to section 2's A inputs, and the 0.1 pF balance MIMs (7 um squares) sit left of the buffer above section 1's corner. Every p/n pair runs mirror-symmetric between vss shields, and the vdd ring opens above the buffer's outputs and the balance MIMs, so no vdd runs beside an integrating node or an output pin. The buffer's vdd strap reaches the ring at the right end of that opening, 10 um clear of outp. The vss ring lies outside and the vdd ring inside, each 3 um of met4 and met5, and vdd reaches the right edge through a gap in the vss ring.

![Drawn macro](doc/filter_layout.png)

The macro is 11% over the 0.30 mm2 area target. About 0.04 mm2 of that is empty space beside the bias block in the band under the channel, and the sections themselves are 0.244 mm2. Each section is 314.3 x 387.5 um (0.122 mm2, against 0.10 mm2 in the plan), drawn by `layout/arrevo_section.py`. The MIM bank sits in the middle, 11 columns of 4 units, with input pairs A and B on either side. Each column has its own bottom-plate strip: five columns of fixed units on vss, whose top plates alternate between outp and outn, and three columns each of switched outp and outn units on cswp and cswn, so that the fixed and the switched parts are each common-centroid between p and n. The bank switches and plate resets sit under pair A, and both plate buses run the same span under the bank between vss lines, so that cswp and cswn match to 0.03 fF in every coupling. The section's lower rows are still placed one block a tier, which is where the rest of the area goes. The loads and cascodes of both transconductors are in rows above it, interleaved A/B and p/n, and the tails, the degeneration segments, precharge switches, CMFB amplifier and local bias are in rows below. The bias block (225.4 x 88.1 um, `layout/arrevo_bias.py`) holds the NMOS and PMOS mirrors in one interdigitated row each, with every copy's centroid on the row's centre line and section 2's copies the mirror image of section 1's. The buffer (50.9 x 42.9 um, `layout/arrevo_buffer.py`) draws its p side on the right and its n side as the mirror image, each input pair as one interdigitated row with dummies at its ends, the tails beside the pairs and the mirrors and output MIMs above. It fits in the corner of section 2 that its output trunks reach, so it costs no area. The top level (`layout/arrevo_filter.py`) places the blocks and wires them with straight lines of its own. All four scripts use the kit's devices from `layout/devices.py`.

![Drawn integrator section](doc/section_layout.png)

The pictures are rendered from build/gds by `layout/plot_layout.py`, and `make datasheet-plots` redraws them.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen, xschem (for the symbol's test), KLayout with its Python module (`$PYTHON_EXE`), OpenROAD and Yosys with the stock OpenROAD flow in `$FLOW_HOME`, Python 3 with NumPy and pytest (and matplotlib for the plots, which their make targets install), GNU make and the SKY130 PDK under `$PDK_ROOT`. Sign-off uses `signoff`, the machine's tested sign-off command (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`.

## Use

Two commands do all the set-up and work:

```
make function    # builds the sequencer and the macro's GDS, and runs the whole extracted filter, woken by the sequencer, at the typical corner
make test        # measurement-script and symbol tests (pytest) and the sequencer's Icarus testbenches
```

`make all` builds the sequencer for d_cosim, the GDS of the section, the bias block, the buffer and the whole macro (`build/gds/`), and the macro's LEF abstract (`build/lef/`). `make lef` copies a fresh LEF abstract over the committed one. `make flow` runs the stock OpenROAD flow on the sequencer. `make model-sweep` runs the model bench at each corner in both bandwidths and the model's ripple sweep from 10 kHz to 10 MHz, and writes `doc/model_sweep.md` and its plot. `make datasheet-plots` reruns the benches behind the datasheet's curves and redraws them. `make sar-sweep` runs the SAR testbench at 2, 4, 8 and 16 MS/s at tt in both bandwidths and writes `doc/sar_droop.md`. `make offset` writes the output offset over 20 mismatch seeds in both bandwidths to `doc/offset.md`, and `make linearity` the SFDR and gain against the tone's amplitude at three corners to `doc/linearity.md`; their configuration is benches/datasheet.toml, which CI does not run. `make signoff` runs `signoff run signoff/arrevo.toml`, every row at every corner. CI runs `signoff run` on every configuration in `signoff/` (arrevo, bias, buffer, crossings, macro, section and wide).

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | transistor netlists, one block a file |
| benches/ | ngspice testbenches, one for each row of the specification |
| layout/ | layout scripts of the section, the bias block, the buffer and the top level, their device drawing functions and the picture script |
| lef/, xschem/ | the macro's LEF abstract with its Magic script, and its xschem symbol |
| rtl/, tb/ | wake-up sequencer, its d_cosim wrapper and its Icarus testbenches (alone, from time zero, and around the filter model) |
| model/ | real-number SystemVerilog model of the filter, its bench against the transistors, its ripple sweep and their fit and simulation helpers |
| flow/ | stock OpenROAD flow script for the sequencer on sky130hd |
| tools/, tests/ | measurement scripts and their tests; tests/faults/ holds the planted faults |
| signoff/ | sign-off configurations (arrevo, bias, buffer, crossings, macro, section, wide), the locked limits and corners, and the pending list |
| doc/ | datasheet, design review, design notes, the model's ripple sweep and the plots |
