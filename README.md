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

The [datasheet](doc/datasheet.md) gives every row with its corner and source, the main curves and the model's parameters. The figures below come from `signoff run signoff/arrevo.toml` (signoff 1.6c) at commit ed646ac, run on 2026-12-23, which ended SIGNOFF PASS. Both integrator sections are simulated from the extracted layout of the drawn section (capacitance only), while the bias block, the top level and the benches' kit inverters stay schematic, so signoff marks each filter row "met on the schematic". Mismatch rows use 10 (ripple) and 5 (SFDR) fixed-seed samples at each corner and ripple frequency.

| Row | Limit | Worst |
|---|---|---|
| -3 dB cutoff, untrimmed, at -40, 27 and 85 C | 0.35 to 0.65 MHz | 0.3617 and 0.6150 MHz |
| ripple rejection, 20 mVpp sawtooth at 200 kHz and 2.8 MHz | at least 40 dB (stretch 50) | 67.3 dB |
| SFDR, 50 kHz at 200 mVpp, with ripple | at least 40 dB | 65.8 dB |
| output noise, 10 kHz to 1 MHz (.noise estimate) | at most 200 uV | 154.7 uV |
| enable to ready | at most 10 us | 7.75 us |
| common mode at ready | at most 10 mV | 2.64 mV |
| differential error at ready | at most 2 mV | 0.25 mV |
| power-down current | at most 100 nA (stretch 20) | 18.7 nA |
| active current, tt | at most 450 uA | 173 uA |
| 50 kHz over 2 MHz, whole filter woken by its sequencer | at least 18 dB | 25.4 dB (29.0 dB at tt) |
| CMFB phase margin | at least 45 deg | 72.7 deg |
| model cutoff against the transistors | at most 5% | 0.17% |
| sequencer bench around the model, failed checks; unknown outputs after reset | 0; 0 | 0; 0 |
| sequencer setup and hold slack, 5% derate | at least 0 ns | 6.40 and 0.144 ns |
| sequencer routing and antenna violations | 0 | 0 |

The configuration plants three faults, each a patch applied to a copy: the bias block's PMOS power-down clamp joined to the NMOS gate line (caught by the power-down row), section 1's balance MIMs left out of the top level (caught by the model's cutoff agreement, 6.3 to 6.4% at the three corners), and the sequencer's ready count cut from 44 to 30 (caught by the sequencer's bench).

`signoff run signoff/crossings.toml` runs the shortest benches at the crossings of the specification's ranges, with every block schematic so that the headroom testbench can read device margins. At commit bd3facc its least drain-source margin over the saturated devices of both sections was 62.3 mV (fs, 1.62 V, 85 C, against 40 mV), and its wake, CMFB and SFDR rows held with the margins given in the datasheet. `signoff run signoff/section.toml` passes KLayout's and Magic's DRC, Netgen's LVS and the extraction, holds one section alone as a lossy integrator to its share of the cutoff window (0.2965 to 0.4956 MHz against 0.2751 to 0.511 MHz, extracted), and catches a planted layout fault (one MIM unit joined to the wrong plate) by LVS.

## Layout

One integrator section is drawn by `layout/arrevo_section.py`, a klayout.db script that places the kit's devices from `layout/devices.py` and wires them with straight wires of its own. The MIM array sits in the middle, common-centroid between outp and outn, with input pairs A and B on either side. The loads and cascodes of both transconductors are in rows above it, interleaved A/B and p/n, and the tails, the degeneration segments (A and B side by side, dummies outside), precharge switches, CMFB amplifier and local bias are in rows below. Every p/n pair is routed mirror-symmetric between vss shields, because an unequal coupling to vdd or to a line that follows it turns supply ripple into a differential signal (without mismatch, at tt, `signoff sim signoff/arrevo.toml ripple --corner tt --samples 0` gave 61 dB on the first wiring and gives 109.8 dB at 200 kHz and 109.1 dB at 2.8 MHz on the mirrored one at commit bd3facc). The section is 314 x 408 um.

![Drawn integrator section](doc/section_layout.png)

The picture is rendered from build/gds/arrevo_section.gds by `layout/plot_section.py`, and `make datasheet-plots` redraws it.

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
