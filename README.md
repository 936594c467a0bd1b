# Arrevo

Arrevo is a hard macro for the receive baseband of a Bluetooth Low Energy radio on SKY130. It is a second-order, fully differential gm-C lowpass with its -3 dB point near 0.5 MHz. It runs straight from the rail of a PFM boost converter, with no LDO in between, and rejects the converter's ripple itself. Every signal path is differential and each integrator node has its own common-mode feedback, so the ripple reaches the signal only as common mode. Matched devices then keep that common mode from turning differential.

The filter is two identical integrator sections. Each section is a pair of equal transconductors (res_high_po-degenerated NMOS pairs with cascoded pfet_01v8_lvt loads) summing into one cap_mim_m3_1 pair (six 29.5 um units a side, about 10.6 pF), with its own differential-difference CMFB amplifier and precharge switches. An output buffer, a unity-gain follower on each side, drives the pins, so a SAR ADC's switched sampling capacitor loads the buffer and not section 2. A bias block mirrors the 5 uA reference into both sections, brings every gate line up within about 1.3 us through start-up kickers that switch themselves off, and opens the reference path in power-down. A SystemVerilog sequencer on the 8 MHz chip clock wakes the filter. The whole macro is drawn: two placements of the drawn section, the drawn bias block, the drawn buffer and a top level with the balance MIMs, its wiring, a supply ring and pins at its edge.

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
 wake, clk --> arrevo_sequencer --> en, pre (through kit inverters), ready
```

With equal Gm on all four transconductors and node capacitance C, the response is w0^2/(s^2 + s w0/Q + w0^2) with w0 = 2 Gm/C and Q = 1, so the -3 dB point sits at 1.272 f0 with about 1 dB of peaking (0.9 dB in the extracted macro, whose loaded Q is near 0.92). The kit's resistor and MIM corners and their temperature coefficients move the cutoff by nearly the whole window, so the MIM size is chosen on the extracted macro to keep at least 3% at both ends of the specification's window. The ac testbench gives 0.4680 MHz at tt and 27 C.

## Ports

| Port | Direction | Edge of the macro | Description |
|---|---|---|---|
| vdd | supply | right, y 259.0 to 269.0 um (met4 and met5), and the inner ring | 1.62 to 1.98 V plus ripple |
| vss | supply | the outer ring on every edge (met4 and met5) | ground |
| inp, inn | input | left, y 415.6 and 418.4 um (met3) | differential input at common mode vcm, from a 5 kOhm source per side |
| outp, outn | output | top, x 351.3 and 332.1 um (met3) | buffered differential output at common mode vcm, characterised into a SAR ADC's 1 pF sampling capacitor per side at up to 16 MS/s |
| vcm | input | bottom, x 212.5 um (met3) | common-mode reference, 0.9 V, from a 1 kOhm source |
| iref | input | bottom, x 328.0 um (met3) | 5 uA reference current flowing into the pin |
| en | input | bottom, x 208.3 um (met3) | 1 enables the bias, 0 is power-down |
| pre | input | bottom, x 209.7 um (met3) | 1 holds every integrator node at vcm |

Positions are the left or lower edge of each 0.6 um pin, from the macro's lower-left corner. The LEF abstract is [lef/arrevo_filter.lef](lef/arrevo_filter.lef), written by Magic from the top GDS by `make lef` (lef/write_lef.tcl). A chip's xschem schematic places the macro with [xschem/arrevo_filter.sym](xschem/arrevo_filter.sym), which netlists against netlist/arrevo_filter.spice and includes the section, bias and buffer netlists. Add the project's xschem/ and netlist/ folders to XSCHEM_LIBRARY_PATH.

## ADC interface

A SAR ADC connects its sampling capacitor to each output for the track phase and returns it to its own common mode for the conversion, so every sample takes a charge from the output. Driven straight from section 2, that load cost 0.5, 1.1, 2.1 and 3.9 dB of a 400 kHz tone at 2, 4, 8 and 16 MS/s at tt, and moved the slow end of the cutoff out of the window at 8 MS/s. arrevo_buffer therefore sits between section 2's nodes and the pins. Each side is a single-stage OTA with an NMOS input, its output tied to its inverting gate. The input devices and the mirror devices are stacked pairs on one gate, so the devices that set the currents see nearly the same drain voltage on both branches, and the followers' offset, which is a common-mode error at the pins, stays within 4 mV over the corners. The tails mirror section 2's NMOS bias line, so the buffer draws about 80 uA when enabled and is off in power-down, when that line is clamped. A 0.25 pF MIM on each output keeps the loop stable while the ADC's capacitor is switched away. Section 1's outputs carry a 0.1 pF MIM a side, which balances the buffer's inputs and their wiring on section 2.

`benches/sar.sp` places a SAR front end of kit switches and 1 pF MIMs on the pins, clocked at 16 MS/s through kit inverters, and `tools/sar.py` fits the 400 kHz tone to the capacitor voltage at the end of each track phase. The droop is the static 1 pF's ac gain less the sampled gain. [doc/sar_droop.md](doc/sar_droop.md) gives it against the sample rate from `make sar-sweep`.

## Results

The [datasheet](doc/datasheet.md) gives every row with its corner and source, the main curves and the model's parameters. The figures below come from `signoff run signoff/arrevo.toml` (signoff 1.6c) at commit 4152266, run on 2026-12-23 in a clean clone's CI, which ended SIGNOFF PASS. Every bench on arrevo_filter simulates the whole extracted macro (Magic, capacitance only, flat), buffer included, and the benches' kit inverters are the kit's extracted layout. The stability bench opens the loop at the sense ports, which the flat macro joins to the outputs, so it runs arrevo_filter_core from the schematic with the section, bias block and buffer extracted and leaves out the top level's own wiring (about 100 fF on each integrating node). Mismatch rows use 10 (ripple) and 5 (SFDR) fixed-seed samples at each corner and ripple frequency.

| Row | Limit | Worst |
|---|---|---|
| -3 dB cutoff, untrimmed, at -40, 27 and 85 C | 0.35 to 0.65 MHz | 0.3656 and 0.6236 MHz |
| ripple rejection, 20 mVpp sawtooth at 200 kHz and 2.8 MHz | at least 40 dB (stretch 50) | 64.3 dB |
| SFDR, 50 kHz at 200 mVpp, with ripple | at least 40 dB | 64.5 dB |
| output noise, 10 kHz to 1 MHz (.noise estimate) | at most 200 uV | 154.5 uV |
| enable to ready | at most 10 us | 7.75 us |
| common mode at ready, at the buffered pins | at most 10 mV | 4.71 mV |
| differential error at ready | at most 2 mV | 0.26 mV |
| power-down current | at most 100 nA (stretch 20) | 20.3 nA |
| active current, tt | at most 450 uA | 254 uA |
| 50 kHz over 2 MHz, whole filter woken by its sequencer | at least 18 dB | 25.2 dB (28.8 dB at tt) |
| CMFB phase margin | at least 45 deg | 72.3 deg |
| SAR droop at 16 MS/s, 400 kHz tone, every corner and slow_cold at 85 C (the project's own row) | at most 0.2 dB | 0.111 dB |
| model cutoff against the transistors | at most 5% | 0.17% |
| sequencer bench around the model, failed checks; unknown outputs after reset | 0; 0 | 0; 0 |
| sequencer setup and hold slack, 5% derate | at least 0 ns | 6.40 and 0.144 ns |
| sequencer routing and antenna violations | 0 | 0 |

Against the macro without the buffer (commit 89c4147), ripple rejection lost 3.9 dB (68.2 to 64.3 dB, slow_cold at 200 kHz, sample 3), SFDR gained 1.8 dB (62.7 to 64.5 dB) and noise fell by 0.2 uV (154.7 to 154.5 uV), since the larger MIM units lower kT/C by about as much as the buffer adds. The buffer's offset raised the common mode at ready from 2.49 to 4.71 mV and the active current from 173 to 254 uA. The stretch figure of 20 nA for power-down is now missed by 0.3 nA, which the buffer's leakage adds (signoff/pending says so). The SAR droop is 0.11 dB at slow_cold, 0.015 dB at tt and under 0.01 dB at fast_hot. In power-down the buffer's outputs are not held and drift up to about 1.45 V. They return to vcm about 1 us after en rises, before precharge is released, so the pins carry no valid level until then.

The configuration plants four faults, each a patch applied to a copy: the bias block's PMOS power-down clamp joined to the NMOS gate line in its netlist and its layout script (caught by the power-down row), section 1's balance MIMs left at their old 1 pF size in the top level's netlist and layout script (caught by the model's cutoff agreement), the buffer's p-side tail at a quarter of its width in its netlist and layout script (caught by the SAR droop row), and the sequencer's ready count cut from 44 to 30 (caught by the sequencer's bench). Each circuit fault stays LVS-clean, so the extracted figure is the one that moves.  The figures under the faults are 73 uA of power-down current, 6.1 to 6.2% of model cutoff error, 0.25 to 0.30 dB of SAR droop at every corner, and 12 failed checks.

`signoff run signoff/macro.toml` passes KLayout's and Magic's DRC, Netgen's LVS and the extraction of the section, the bias block, the buffer and the whole macro, checks the LEF abstract against the layout and a fresh copy of it, and holds the whole extracted macro to the specification's 40 dB of ripple rejection with no mismatch, which is the layout's own symmetry. At commit 4152266 it reads 111.1 dB at 200 kHz and 110.6 dB at 2.8 MHz at tt (109.6 dB worst, fast_hot at 2.8 MHz), against a target of 90 dB. Its planted fault, the crossover tapping both B-input lines from outp, is caught by LVS. `signoff run signoff/buffer.toml` passes the buffer's DRC, LVS and extraction and holds each follower's phase margin, with its loop opened at its sense gate, to at least 60 degrees into 1 pF and into 10 fF, which stands for the pin's wiring alone while the ADC converts (62.3 degrees worst, fast_hot into 10 fF, and 71.5 degrees into 1 pF). `signoff run signoff/bias.toml` passes the bias block's DRC, LVS and extraction and holds every output line to within 2% of its final value at most 1.5 us after en rises, loaded by copies of the sections' bias devices (1.28 us worst, slow_cold at 85 C). `signoff run signoff/section.toml` holds one section alone as a lossy integrator, driving the buffer as section 2 does, to its share of the cutoff window (0.2988 to 0.5084 MHz against 0.2751 to 0.511 MHz, extracted, 0.5% inside the fast end) and catches a planted layout fault (one MIM unit joined to the wrong plate) by LVS.

`signoff run signoff/crossings.toml` runs the shortest benches at the crossings of the specification's ranges, with every block schematic so that the headroom testbench can read device margins. At commit 4152266 its least drain-source margin over the saturated devices of both sections and the buffer, at rest and at both peaks of the SFDR tone, was 48.2 mV (a tail of section 1 at fs, 1.62 V, 85 C, against 40 mV), the common mode at ready at the pins was 5.18 mV at worst (ff, 1.98 V, -40 C), the buffer kept 62.7 degrees, and its wake, CMFB and SFDR rows held with the margins given in the datasheet. It also runs the power-down bench at 85 C for ff, fs, sf, ss and tt at 1.62 and 1.98 V. The worst process is fs, at 63.4 nA (1.98 V).

CI on a clean clone with 8 cores took 27.9 minutes and 146 core-minutes of user time at that commit, with other simulations sharing the machine, and 20.4 minutes and 122 core-minutes at commit 0707d5d on an otherwise idle machine, with the same figures in every configuration.

## Layout

The macro is 656.7 x 528.0 um (0.347 mm2). Section 1 sits on the left as drawn and section 2 on the right, mirrored, so that both B inputs face each other across a 10 um gap. The bias block sits at the bottom centre under a routing channel that carries vcm, en, pre and the bias currents to each section's left channel. Section 2's outputs run up its right channel into the buffer, which sits at the top of the gap on the axis between them, and across to both B inputs, where the inversion is one symmetric crossover with one via on each line. The buffer's outputs go straight up to the pins, each joined to its sense gate over the buffer's top edge. Section 2's NMOS bias line reaches the buffer's tails up the gap, between the two sections' outer vss trunks. Section 1's outputs cross over the B-input bundle, under which a met5 vss cover lies, and over section 2's MIM array on met5 to section 2's A inputs, and the 0.1 pF balance MIMs (7 um squares) sit left of the buffer above section 1's corner. Every p/n pair runs mirror-symmetric between vss shields, and the vdd ring opens above the buffer's outputs and the balance MIMs, so no vdd runs beside an integrating node or an output pin. The buffer's vdd strap reaches the ring at the right end of that opening, 10 um clear of outp. The vss ring lies outside and the vdd ring inside, each 3 um of met4 and met5, and vdd reaches the right edge through a gap in the vss ring.

![Drawn macro](doc/filter_layout.png)

The macro is 16% over the 0.30 mm2 area target. About 0.04 mm2 of that is empty space beside the bias block in the band under the channel, and the sections themselves are 0.258 mm2. Each section is 314.3 x 410.5 um, drawn by `layout/arrevo_section.py`. The MIM array sits in the middle, common-centroid between outp and outn, with input pairs A and B on either side. The loads and cascodes of both transconductors are in rows above it, interleaved A/B and p/n, and the tails, the degeneration segments, precharge switches, CMFB amplifier and local bias are in rows below. The bias block (225.4 x 88.1 um, `layout/arrevo_bias.py`) holds the NMOS and PMOS mirrors in one interdigitated row each, with every copy's centroid on the row's centre line and section 2's copies the mirror image of section 1's. The buffer (50.9 x 42.9 um, `layout/arrevo_buffer.py`) draws its p side on the right and its n side as the mirror image, each input pair as one interdigitated row with dummies at its ends, the tails beside the pairs and the mirrors and output MIMs above. It fits in the corner of section 2 that its output trunks reach, so it costs no area. The top level (`layout/arrevo_filter.py`) places the blocks and wires them with straight lines of its own. All four scripts use the kit's devices from `layout/devices.py`.

![Drawn integrator section](doc/section_layout.png)

The pictures are rendered from build/gds by `layout/plot_layout.py`, and `make datasheet-plots` redraws them.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen, xschem (for the symbol's test), KLayout with its Python module (`$PYTHON_EXE`), OpenROAD and Yosys with the stock OpenROAD flow in `$FLOW_HOME`, Python 3 with NumPy and pytest (and matplotlib for the plots, which their make targets install), GNU make and the SKY130 PDK under `$PDK_ROOT`. Sign-off uses `signoff`, the machine's tested sign-off command (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`.

## Use

Two commands do all the set-up and work:

```
make function    # builds the sequencer and the macro's GDS, and runs the whole extracted filter, woken by the sequencer, at the typical corner
make test        # measurement-script and symbol tests (pytest) and the sequencer's Icarus testbench
```

`make all` builds the sequencer for d_cosim, the GDS of the section, the bias block, the buffer and the whole macro (`build/gds/`), and the macro's LEF abstract (`build/lef/`). `make lef` copies a fresh LEF abstract over the committed one. `make flow` runs the stock OpenROAD flow on the sequencer. `make model-sweep` runs the model bench at each corner and the model's ripple sweep from 10 kHz to 10 MHz, and writes `doc/model_sweep.md` and its plot. `make datasheet-plots` reruns the benches behind the datasheet's curves and redraws them. `make sar-sweep` runs the SAR testbench at 2, 4, 8 and 16 MS/s at tt and writes `doc/sar_droop.md`. `make signoff` runs `signoff run signoff/arrevo.toml`, every row at every corner. CI runs `signoff run` on every configuration in `signoff/` (arrevo, bias, buffer, crossings, macro and section).

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | transistor netlists, one block a file |
| benches/ | ngspice testbenches, one for each row of the specification |
| layout/ | layout scripts of the section, the bias block, the buffer and the top level, their device drawing functions and the picture script |
| lef/, xschem/ | the macro's LEF abstract with its Magic script, and its xschem symbol |
| rtl/, tb/ | wake-up sequencer, its d_cosim wrapper and its Icarus testbenches (alone, and around the filter model) |
| model/ | real-number SystemVerilog model of the filter, its bench against the transistors, its ripple sweep and their fit and simulation helpers |
| flow/ | stock OpenROAD flow script for the sequencer on sky130hd |
| tools/, tests/ | measurement scripts and their tests; tests/faults/ holds the planted faults |
| signoff/ | sign-off configurations (arrevo, bias, buffer, crossings, macro, section), the locked limits and corners, and the pending list |
| doc/ | datasheet, design review, design notes, the model's ripple sweep and the plots |
