# Arrevo

Arrevo is a hard macro for the receive baseband of a Bluetooth Low Energy radio on SKY130. It is a second-order, fully differential gm-C lowpass with its -3 dB point near 0.5 MHz. It runs straight from the rail of a PFM boost converter, with no LDO in between, and rejects the converter's ripple itself. Every signal path is differential and each integrator node has its own common-mode feedback, so the ripple reaches the signal only as common mode. Matched devices then keep that common mode from turning differential.

The filter is two identical integrator sections. Each section is a pair of equal transconductors (res_high_po-degenerated NMOS pairs with cascoded pfet_01v8_lvt loads) summing into one cap_mim_m3_1 pair (six 28.5 um units a side, about 9.8 pF), with its own differential-difference CMFB amplifier and precharge switches. A bias block mirrors the 5 uA reference into both sections, brings every gate line up within about 1.3 us through start-up kickers that switch themselves off, and opens the reference path in power-down. A SystemVerilog sequencer on the 8 MHz chip clock wakes the filter.

```
                section 1                        section 2
             +---------------+                +---------------+
 inp, inn -->| A             |   midp, midn   | A             |--+--> outp, outn
  (5 kOhm)   |           out |-------+------->|           out |  |    (ADC, 1 pF a side)
         +-->| B, inverted   |       |        | B, inverted   |<-+
         |   +---------------+   1 pF MIM     +---------------+  |
         |                       a side                          |
         +-------------------------------------------------------+

 iref --> arrevo_bias --> ibn, ibp to each section
 wake, clk --> arrevo_sequencer --> en, pre (through kit inverters), ready
```

With equal Gm on all four transconductors and node capacitance C, the response is w0^2/(s^2 + s w0/Q + w0^2) with w0 = 2 Gm/C and Q = 1, so the -3 dB point sits at 1.272 f0 with about 1 dB of peaking (0.9 dB in the extracted filter, whose loaded Q is near 0.93). The kit's resistor and MIM corners and their temperature coefficients move the cutoff by nearly the whole window, so the MIM size is chosen on the extracted filter to keep at least 3% at the tight ends of both the filter's row and the section's own row. The ac testbench gives 0.462 MHz at tt and 27 C.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V plus ripple |
| inp, inn | input | differential input at common mode vcm, from a 5 kOhm source per side |
| outp, outn | output | differential output into an ADC sampling capacitance of 1 pF per side |
| vcm | input | common-mode reference, 0.9 V, from a 1 kOhm source |
| iref | input | 5 uA reference current flowing into the pin |
| en | input | 1 enables the bias, 0 is power-down |
| pre | input | 1 holds every integrator node at vcm |

## Results

The figures below come from `signoff run signoff/arrevo.toml` (signoff 1.6c) at commit bd3facc, run on 2026-12-23. Both integrator sections are simulated from the extracted layout of the drawn section (capacitance only). The bias block, the top level and the benches' kit inverters stay schematic, which is why signoff marks each row "met on the schematic". Mismatch rows use 10 (ripple) and 5 (SFDR) fixed-seed samples at each corner and ripple frequency. Rows that are not measured are listed in `signoff/pending`. The configuration also plants a circuit fault in the bias block (its PMOS power-down clamp joined to the NMOS gate line), which the power-down row catches.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff, untrimmed, at -40, 27 and 85 C | at least 0.35, at most 0.65 | 0.36169 | MHz | slow_cold temp=85 | 0.36169 | 0.61498 | met on the schematic |
| 20 mVpp supply sawtooth to differential output ripple, mismatch samples | at least 40 | 67.321 | dB | slow_cold ripple_hz=200000.0 sample 9 | 67.321 | 101.52 | met on the schematic |
| ripple rejection, stretch figure | at least 50 | 67.321 | dB | slow_cold ripple_hz=200000.0 sample 9 | 67.321 | 101.52 | met on the schematic (stretch) |
| SFDR of a 50 kHz, 200 mVpp differential tone with the supply ripple present, mismatch samples | at least 40 | 65.817 | dB | slow_cold ripple_hz=200000.0 sample 2 | 65.817 | 91.717 | met on the schematic |
| differential output noise, 10 kHz to 1 MHz, .noise estimate | at most 200 | 154.66 | uV | fast_hot | 141.36 | 154.66 | met on the schematic |
| enable to ready, at -40, 27 and 85 C | at most 10 | 7.7524 | us | tt temp=-40 | 7.7521 | 7.7524 | met on the schematic |
| output common mode against its reference at ready, magnitude, at -40, 27 and 85 C | at most 10 | 2.6387 | mV | fast_hot temp=-40 | 1.2633 | 2.6387 | met on the schematic |
| differential output at ready against its final value, magnitude, at -40, 27 and 85 C | at most 2 | 0.25219 | mV | slow_cold temp=-40 | 0.00133 | 0.25219 | met on the schematic |
| supply current in power-down | at most 100 | 18.674 | nA | fast_hot | 18.674 | 18.674 | met on the schematic |
| supply current in power-down, stretch figure | at most 20 | 18.674 | nA | fast_hot | 18.674 | 18.674 | met on the schematic (stretch) |
| supply current when active | at most 450 | 173.35 | uA | tt | 173.35 | 173.35 | met on the schematic |
| 50 kHz tone over 2 MHz tone at the output, typical corner | at least 18 | 29.044 | dB | tt | 29.044 | 29.044 | met on the schematic |
| 50 kHz tone over 2 MHz tone at the output | at least 18 | 25.446 | dB | fast_hot | 25.446 | 32.075 | met on the schematic |
| phase margin of the weaker common-mode feedback loop | at least 45 | 72.726 | deg | fast_hot | 72.726 | 77.841 | met on the schematic |
| model cutoff against the transistors' cutoff, magnitude | at most 5 |  | % |  |  |  | not measured |
| self-checking sequencer bench around the filter model, failed checks | at most 0 |  |  |  |  |  | not measured |
| outputs that are unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing and antenna violations after the stock flow | at most 0 |  |  |  |  |  | not measured |

### Crossings

The crossings of the specification's ranges are run by `signoff run signoff/crossings.toml`, the project's own configuration, at the same commit. It lists no layout, so every figure here is from the schematic and the headroom testbench can read device margins. Its corners are ss at 1.62 V and 85 C with res and cap high (ss_low_hot), ff at 1.62 V and 85 C and at 1.62 V and -40 C with res and cap low (ff_low_hot, ff_low_cold), fs at 1.62 V and 85 C (fs_low_hot), and ff at 1.98 V and -40 C with res and cap high (ff_high_cold).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least drain-source margin over the saturated devices of both sections | at least 40 | 62.342 | mV | fs_low_hot | 62.342 | 81.306 | met on the schematic |
| enable to ready | at most 10 | 7.7523 | us | ff_low_cold | 7.7521 | 7.7523 | met on the schematic |
| output common mode against its reference at ready, magnitude | at most 10 | 3.5596 | mV | ff_low_cold | 2.1279 | 3.5596 | met on the schematic |
| differential output at ready against its final value, magnitude | at most 2 | 0.28995 | mV | ff_high_cold | 0.0052 | 0.28995 | met on the schematic |
| output common mode against its reference between precharge release and ready, magnitude | at most 100 | 4.2472 | mV | ff_low_cold | 2.5385 | 4.2472 | met on the schematic |
| largest bias line error at precharge release, against its final value | at most 2 | 0.57516 | % | fs_low_hot | 0.18024 | 0.57516 | met on the schematic |
| phase margin of the weaker common-mode feedback loop | at least 45 | 73.247 | deg | ff_low_cold | 73.247 | 77.578 | met on the schematic |
| SFDR of a 50 kHz, 200 mVpp differential tone with the supply ripple present | at least 40 | 65.874 | dB | ss_low_hot ripple_hz=200000.0 | 65.874 | 100.76 | met on the schematic |

### Drawn section

`signoff run signoff/section.toml` at the same commit passes KLayout's and Magic's DRC, Netgen's LVS and the extraction, and holds one section alone, as a lossy integrator loaded as section 2 is in the filter, to its share of the cutoff window. The figure is from the extracted layout. The configuration also plants a layout fault (one MIM unit joined to the wrong plate), which LVS catches.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB point of one section as a lossy integrator, loaded as in the filter, at -40, 27 and 85 C | at least 0.2751, at most 0.511 | 0.49564 | MHz | fast_hot temp=-40 | 0.29653 | 0.49564 | met |

## Layout

One integrator section is drawn by `layout/arrevo_section.py`, a klayout.db script that places the kit's devices from `layout/devices.py` and wires them with straight wires of its own. The MIM array sits in the middle, common-centroid between outp and outn, with input pairs A and B on either side. The loads and cascodes of both transconductors are in rows above it, interleaved A/B and p/n, and the tails, the degeneration segments (A and B side by side, dummies outside), precharge switches, CMFB amplifier and local bias are in rows below. Every p/n pair is routed mirror-symmetric between vss shields, because an unequal coupling to vdd or to a line that follows it turns supply ripple into a differential signal (without mismatch, at tt, `signoff sim signoff/arrevo.toml ripple --corner tt --samples 0` gave 61 dB on the first wiring and gives 109.8 dB at 200 kHz and 109.1 dB at 2.8 MHz on the mirrored one at commit bd3facc). The section is 314 x 408 um.

![Drawn integrator section](doc/section_layout.png)

The picture is rendered from build/gds/arrevo_section.gds by `layout/plot_section.py`.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD and Yosys with the stock OpenROAD flow in `$FLOW_HOME`, Python 3 with NumPy and pytest (and matplotlib for the plots, which their make targets install), GNU make and the SKY130 PDK under `$PDK_ROOT`. Sign-off uses `signoff`, the machine's tested sign-off command (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`.

## Use

Two commands do all the set-up and work:

```
make function    # builds the sequencer and the section's GDS, and runs the whole filter, woken by the sequencer, at the typical corner
make test        # measurement-script tests (pytest) and the sequencer's Icarus testbench
```

`make all` builds the sequencer for d_cosim and `build/gds/arrevo_section.gds`. `make flow` runs the stock OpenROAD flow on the sequencer. `make model-sweep` runs the model bench at each corner and the model's ripple sweep from 10 kHz to 10 MHz, and writes `doc/model_sweep.md` and its plot. `make datasheet-plots` reruns the benches behind the datasheet's curves and redraws them. `make signoff` runs `signoff run signoff/arrevo.toml`, every row at every corner. CI runs `signoff run` on every configuration in `signoff/` (arrevo, crossings and section).

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | transistor netlists, one block a file |
| benches/ | ngspice testbenches, one for each row of the specification |
| layout/ | the section's layout script, its device drawing functions and the picture script |
| rtl/, tb/ | wake-up sequencer, its d_cosim wrapper and its Icarus testbenches (alone, and around the filter model) |
| model/ | real-number SystemVerilog model of the filter, its bench against the transistors and its ripple sweep |
| flow/ | stock OpenROAD flow script for the sequencer on sky130hd |
| tools/, tests/ | measurement scripts and their tests; tests/faults/ holds the planted faults |
| signoff/ | sign-off configurations (arrevo, crossings, section), the locked limits and corners, and the pending list |
| doc/ | datasheet, design review, design notes, the model's ripple sweep and the plots |
