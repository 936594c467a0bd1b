# Arrevo datasheet

Arrevo is a second-order, fully differential gm-C lowpass for the receive baseband of a Bluetooth Low Energy radio, delivered as a hard macro on SKY130. Its -3 dB point lies between 0.35 and 0.65 MHz at every corner without trimming, and the bw pin doubles it to 0.70 to 1.30 MHz for the 2 Mb/s mode of BLE 5. It runs straight from the rail of a PFM boost converter and rejects the converter's ripple itself: every signal path is differential, each integrator node has its own common-mode feedback, and matched devices keep the ripple from turning differential. It sleeps between packets and wakes within 10 us under a small sequencer on the chip's 8 MHz clock.

The filter is two identical integrator sections and an output buffer. Section 1 integrates the input against the output, and section 2 is a lossy integrator that drives the buffer, a unity-gain follower on each side, which drives the pins. Each section holds two res_high_po-degenerated transconductors with cascoded PMOS loads, a MIM bank of about 10.6 pF a side, of which 12 of 22 units switch off at bw = 1, a differential-difference CMFB amplifier and precharge switches. Section 1's outputs carry a 0.1 pF MIM a side, which balances the buffer's inputs on section 2 and keeps Q near 1.

```
 inp, inn --> section 1 --> midp, midn --> section 2 --+--> buffer --> outp, outn --> SAR ADC, 1 pF a side
                  ^                                     |
                  +------------- inverted --------------+
 iref --> bias --> both sections        wake, wide, clk --> sequencer --> en, pre, bw, ready
```

## Pins

| Pin | Direction | Position on the macro's edge | Description |
|---|---|---|---|
| vdd | supply | right edge, y 248.2 to 258.2 um, met4 and met5, and the inner ring | 1.62 to 1.98 V, converter ripple allowed |
| vss | supply | outer ring on every edge, 3 um of met4 and met5 | ground |
| inp | input | left edge, y 408.3 to 408.9 um, met3 | differential input at common mode vcm, characterised with a 5 kOhm source per side |
| inn | input | left edge, y 411.1 to 411.7 um, met3 | |
| outp | output | top edge, x 351.3 to 351.9 um, met3 | buffered differential output at common mode vcm, characterised into a SAR ADC's 1 pF sampling capacitor per side at up to 16 MS/s |
| outn | output | top edge, x 332.1 to 332.7 um, met3 | |
| vcm | input | bottom edge, x 212.5 to 213.1 um, met3 | common-mode reference, 0.9 V, characterised with a 1 kOhm source |
| iref | input | bottom edge, x 328.0 to 328.6 um, met3 | 5 uA reference current into the pin. The pin opens in power-down. |
| en | input | bottom edge, x 208.3 to 208.9 um, met3 | 1 enables the bias, 0 is power-down |
| pre | input | bottom edge, x 209.7 to 210.3 um, met3 | 1 holds every integrator node at vcm and every floating plate of the bank at vss |
| bw | input | bottom edge, x 205.5 to 206.1 um, met3 | 0 selects the 1 Mb/s bandwidth, 1 the 2 Mb/s bandwidth. It may change only while pre is high, since a floating plate keeps the charge of its last connection. |

The macro is 656.7 x 506.4 um (0.333 mm2), and positions are from its lower-left corner. Its LEF abstract is lef/arrevo_filter.lef, and xschem/arrevo_filter.sym places it in an xschem schematic. The vss ring runs round the outside and the vdd ring inside it. Both are reachable from a chip's grid at the macro's edge, vss on every side and vdd on the right, where it passes through a gap in the vss ring. The LEF obstructs every layer from li1 to met5 over the whole macro, apart from the pins.

The sequencer sits in the chip's logic domain (sky130_fd_sc_hd, 1.8 V) and drives en, pre and bw through kit inverters powered from the filter's rail.

| Sequencer pin | Direction | Description |
|---|---|---|
| clk | input | 8 MHz chip clock. It must run from a rising wake until ready, and from any change of wide until ready. It may stop at any other time. |
| rst_n | input | asynchronous reset, active low. rst_n or wake low holds every flip-flop clear on the level, from time zero in RTL simulation too. |
| wake | input | 1 wakes the filter. A low wake puts it to sleep at once, with or without a clock. |
| wide | input | 1 requests the 2 Mb/s bandwidth. Asynchronous, synchronised like wake. |
| bias_en | output | to en |
| precharge | output | to pre. Low in sleep, high from a rising wake until the release. |
| bw | output | to bw. Follows wide in sleep, and changes only under precharge while awake. |
| ready | output | 1 once the output has settled in the requested bandwidth. It drops at once, without a clock, whenever wide differs from bw. |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V plus ripple (sawtooth of 20 mVpp at 200 kHz or 2.8 MHz in the tests) |
| Temperature | -40 to 85 C |
| Input source | 5 kOhm per side |
| Load | 1 pF per side, static or a SAR ADC's sampling capacitor at up to 16 MS/s |
| Reference current | 5 uA, from a PMOS mirror on its own rail |
| Common-mode reference | 0.9 V through 1 kOhm |

## Wake-up

Precharge is low in sleep, so the integrating nodes float up with no path to vcm (to within a few mV of vdd when hot, to 0.4 to 0.6 V when cold). A rising wake raises precharge at once, without a clock, which pulls the four integrating nodes to vcm through the vcm pin, and passes a two-flip-flop synchroniser before it raises bias_en. The bias block brings every gate line up within about 1.3 us through start-up kickers that switch themselves off, and precharge is released 16 cycles after bias_en (2 us), once every bias line is within 2% of its final value. Ready rises 44 cycles later, on the 62nd clock edge after wake (7.75 us). By then a 100 mV step has settled to well under 1 mV, even at the slowest cutoff that the specification allows.

## Bandwidth changes

bw selects the bandwidth by switching half of each integrating node's MIM bank, and a switched unit's bottom plate keeps the charge of its last connection, so bw may change only under precharge. The sequencer does this. Asleep, bw follows wide. Woken with wide steady, the sequence is the wake's above, with bw equal to wide throughout. Awake, a change of wide drops ready at once, without a clock. The change passes its own two-flip-flop synchroniser, precharge rises on the second clock edge after it and the new bw is applied on the third, a whole period later. Precharge is released on the 18th edge and ready rises on the 62nd (7.75 us), as after a wake. A change during a wake restarts the count, so ready then comes 62 edges after the change, and the wake time holds only with wide steady from the rising wake until ready. Under precharge a reset switch on each plate holds it at vss, whatever bw is, so every wake and every change leaves the plates at vss with their nodes at vcm. A wake that falls during a change puts the filter to sleep as always. The clock must run from the change until ready. With the clock stopped after ready, a change of wide still drops ready at once, and bw changes once the clock runs again.

## ADC interface

The pins are driven by arrevo_buffer, a unity-gain follower on each side, so a SAR ADC's switched sampling capacitor loads the buffer and not the filter. A SAR connects its capacitor to each pin for the track phase and returns it to its own common mode for the conversion, which pulls the pin about halfway back to that common mode at the start of every track phase. The buffer restores the pin within the 31 ns track of a 16 MS/s converter. Each follower is a single-stage OTA with an NMOS input, about 40 uA in its tail, and a 0.25 pF MIM on its output that keeps it stable while the ADC's capacitor is switched away.

| Figure | Value | Conditions | Source |
|---|---|---|---|
| Load characterised | 1 pF per side, track for half of each period, up to 16 MS/s | | |
| Output common mode | vcm within 4.71 mV at ready | fast_hot, 85 C, no mismatch | extracted macro, row wake_common_mode |
| Differential output offset, 20 mismatch seeds | 2.98 mV rms, -5.70 mV worst (seed 13), both modes | tt | extracted macro, `make offset` at commit 942ed90 |
| Output common mode with mismatch, 20 seeds, operating point | 3.82 mV rms, 6.12 mV worst (seed 8) | tt | extracted macro, `make offset` at commit 942ed90 |
| Buffer's own common-mode error | -3.8 to +3.6 mV | slow_cold to fast_hot, buffer alone | schematic, operating point |
| Buffer current | about 81 uA of the 254 uA active current | tt | extracted macro, active current with and without the buffer |
| Buffer phase margin, 1 pF and the pin's wiring alone (10 fF) | 62.3 deg at worst, 71.5 deg with 1 pF | fast_hot, 10 fF | extracted buffer, `signoff run signoff/buffer.toml` at commit 4152266 |
| SAR droop at 16 MS/s, 400 kHz, 200 mVpp | 0.111 dB at worst, 0.015 dB at tt | slow_cold, 85 C | extracted macro, row sar_droop_hot |
| SAR droop at 16 MS/s, 800 kHz, bw = 1 | 0.106 dB | slow_cold | extracted macro, row wide_sar_droop |

The droop is the gain into a static 1 pF less the gain of the tone sampled at the end of each track phase. Against the sample rate at tt, in both bandwidths (`make sar-sweep` on the extracted macro at commit 3b4490e, with documents and the Makefile being edited, 2026-12-24; [the table](sar_droop.md) gives the gains too):

| Sample rate | 2 MS/s | 4 MS/s | 8 MS/s | 16 MS/s |
|---|---|---|---|---|
| Droop, bw = 0, 400 kHz | -0.02 dB | -0.02 dB | -0.02 dB | -0.01 dB |
| Droop, bw = 1, 800 kHz | -0.01 dB | -0.01 dB | -0.02 dB | -0.02 dB |
| Droop, bw = 0, section 2 on the pins directly | 0.51 dB | 1.10 dB | 2.15 dB | 3.91 dB |

The third line is what direct drive cost on the macro before the buffer (commit 415bf18 with the SAR testbench added, extracted). There the ADC's mean load of fs Cs (8 uS at 8 MS/s) sat beside a Gm of about 12.7 uS, so section 2 lost Q and the slow end of the cutoff moved out of the window at 8 MS/s (0.298 MHz at slow_cold and 85 C).

The output offset over mismatch ([the table](offset.md), `make offset`: whole extracted macro, inputs at vcm through 5 kOhm, 20 fixed seeds at tt, operating point checked against a transient on two seeds) is 2.98 mV rms with a mean of -0.43 mV and -5.70 mV at worst, the same in both bandwidths to within 0.001 mV. It was taken at commit 942ed90, before the precharge switches were widened. They are off at this operating point, and the offset has not been run again since. The plan's 2 mV rms target is not met. The pins' common mode with mismatch spreads 3.82 mV rms at tt, and with mismatch some samples at fast_hot and 85 C put it more than 10 mV from vcm at ready, which the wake rows, run without mismatch, do not bound.

## Performance

Every figure below is the worst over the sign-off corners, which are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and MIMs high) and fast_hot (ff, 1.98 V, 85 C, resistors and MIMs low), with the rows marked "-40, 27 and 85 C" run at all three temperatures at each corner. The filter's rows come from `signoff run signoff/arrevo.toml` at commit 3b4490e (signoff 1.6c, 2026-12-24, SIGNOFF PASS, in a clean clone's CI), with bw = 0. Every filter bench simulates the whole macro extracted from its layout (capacitance only), buffer included, with the benches' kit inverters extracted too. The CMFB phase margin is the one exception: its bench opens the loop at the sense ports, so it runs the schematic top level with the sections, the bias block and the buffer extracted, without the top level's own wiring of about 100 fF on each integrating node. Rows with mismatch use 10 (ripple) and 5 (SFDR) fixed-seed samples at each corner and ripple frequency. Ripple is a 20 mVpp sawtooth on vdd, at 200 kHz and at 2.8 MHz.

| Parameter | Limit | Worst | Where | Source |
|---|---|---|---|---|
| -3 dB cutoff, untrimmed, at -40, 27 and 85 C | 0.35 to 0.65 MHz | 0.3616 MHz (0.6225 MHz at the fast end) | slow_cold, 85 C (fast_hot, -40 C) | extracted macro |
| Ripple rejection, supply to differential output | at least 40 dB (stretch 50 dB) | 66.4 dB | slow_cold, 200 kHz, sample 7 | extracted macro |
| SFDR, 50 kHz at 200 mVpp differential, with ripple | at least 40 dB | 61.2 dB | slow_cold, 200 kHz, sample 2 | extracted macro |
| Output noise, 10 kHz to 1 MHz, differential | at most 200 uVrms | 154.3 uVrms | fast_hot | extracted macro, .noise estimate |
| Enable to ready, at -40, 27 and 85 C | at most 10 us | 7.75 us | every corner | extracted macro, sequencer in d_cosim |
| Output common mode at ready, against vcm, at the pins | at most 10 mV | 4.71 mV | fast_hot, 85 C | extracted macro |
| Differential output at ready, against its final value | at most 2 mV | 0.25 mV | slow_cold, -40 C | extracted macro |
| Power-down current (vdd pin) | at most 100 nA (stretch 20 nA) | 1.95 nA | fast_hot | extracted macro |
| Active current | at most 450 uA | 254 uA | tt | extracted macro |
| 50 kHz over 2 MHz at the output, whole filter woken by its sequencer | at least 18 dB | 28.9 dB at tt, 25.2 dB worst | fast_hot | extracted macro, sequencer in d_cosim |
| CMFB phase margin, weaker loop | at least 45 deg | 72.4 deg | fast_hot | extracted sections, bias block and buffer, schematic top level |
| SAR droop, 400 kHz tone sampled at 16 MS/s, every corner and slow_cold at 85 C (own row) | at most 0.2 dB | 0.111 dB | slow_cold, 85 C | extracted macro |
| Model cutoff against the transistors' | at most 5% | 0.24% | slow_cold | model against the extracted macro |
| Model's sawtooth rejection less the transistors' worst seed, 200 kHz and 2.8 MHz (own row) | at most 1 dB | -0.63 dB | slow_cold, 2.8 MHz | model against the extracted macro |
| Sequencer benches around the model and from time zero, failed checks | 0 | 0 | | RTL in Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | RTL in Icarus, around the model and from time zero with eight ways of starting the inputs (the bench from time zero at commit 042f8fd) |
| Sequencer setup slack, slow and fast corners, 5% derate | at least 0 ns | 5.63 ns | slow | routed sequencer, stock OpenROAD flow |
| Sequencer hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.156 ns | fast | routed sequencer, stock OpenROAD flow |
| Sequencer routing and antenna violations | 0 | 0 | | routed sequencer, stock OpenROAD flow |

Every row is met, and so are both stretch figures. Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.

The drawn macro's own symmetry is held apart by `signoff run signoff/macro.toml` at the same commit: the ripple testbench on the whole extracted macro with no mismatch gives 107.7 dB at 200 kHz and 106.9 dB at 2.8 MHz at tt with bw = 0 (105.7 dB at worst, fast_hot at 2.8 MHz), and 100.1 and 98.9 dB at tt with bw = 1 (97.2 dB at worst, fast_hot at 2.8 MHz). The mismatch samples set the ripple figure above. The buffer's pins need care here, because at 2.8 MHz they are about 2.5 kOhm nodes and 1 fF of extra coupling to vdd on one of them costs about 20 dB of this figure. The bias block alone (`signoff run signoff/bias.toml`) brings every output line to within 2% of its final value 1.28 us after en rises at worst (slow_cold, 85 C), which leaves 0.7 us before precharge is released.

The same figures were also taken at the crossings of the specification's ranges (ss at 1.62 V and 85 C with resistors and MIMs high, ff at 1.62 V and 85 C and at 1.62 V and -40 C with them low, fs at 1.62 V and 85 C, ff at 1.98 V and -40 C with them high) by `signoff run signoff/crossings.toml` at commit 3b4490e, with every block schematic. The least drain-source margin over the saturated devices of both sections and the buffer, at rest and at both peaks of the SFDR tone, is 48.2 mV (fs, 1.62 V, 85 C), SFDR with ripple is 64.9 dB at worst, the CMFB phase margin is at least 72.9 deg (57.4 deg at bw = 1), the buffer's at least 62.7 deg, the wake figures stay within 7.75 us, 5.18 mV of common-mode error at the pins and 0.30 mV of differential error, and power-down at 85 C reads 1.47 to 1.92 nA over ff, fs, sf, ss and tt at both supply ends.

### 2 Mb/s mode

With bw = 1 the filter has twice the bandwidth. `signoff run signoff/wide.toml` at commit 3b4490e (the same CI, SIGNOFF PASS) holds it to the project's own limits, which are the specification's with the bandwidth doubled, on the same extracted macro. Its ripple and SFDR rows use 5 fixed-seed samples at each corner and ripple frequency.

| Parameter | Limit | Worst | Where | Source |
|---|---|---|---|---|
| -3 dB cutoff, untrimmed, at -40, 27 and 85 C and at the five crossings | 0.70 to 1.30 MHz | 0.7266 MHz (1.2286 MHz at the fast end) | slow_cold, 85 C (fast_hot, -40 C) | extracted macro |
| Ripple rejection, supply to differential output | at least 40 dB | 66.4 dB | slow_cold, 200 kHz, sample 2 | extracted macro |
| SFDR, 100 kHz at 200 mVpp differential, with ripple | at least 40 dB | 62.4 dB | slow_cold, 2.8 MHz, sample 2 | extracted macro |
| Output noise, 10 kHz to 2 MHz, differential | at most 283 uVrms | 212.7 uVrms | fast_hot | extracted macro, .noise estimate |
| Enable to ready, at -40, 27 and 85 C | at most 10 us | 7.75 us | every corner | extracted macro, sequencer in d_cosim |
| Output common mode at ready, against vcm | at most 10 mV | 4.71 mV | fast_hot, 85 C | extracted macro |
| Differential output at ready, against its final value | at most 2 mV | 0.0007 mV | slow_cold, 85 C | extracted macro |
| Change of wide to ready, bw = 0 to 1, at -40, 27 and 85 C at all eight corners | at most 10 us | 7.72 us | every corner | extracted macro, sequencer in d_cosim |
| Output common mode at ready after the change, against vcm | at most 10 mV | 4.73 mV | ff, 1.98 V, 85 C | extracted macro |
| Differential output at ready after the change, against its final value | at most 2 mV | 0.0017 mV | ff, 1.98 V, 85 C | extracted macro |
| Common-mode excursion of either section, from the change to ready | at most 100 mV | 11.2 mV | fast_hot, 85 C | extracted macro |
| Precharge's lead over bw at the pins in the change | at least 62.5 ns | 121.2 ns | tt | extracted macro, sequencer in d_cosim |
| Power-down current (vdd pin) | at most 100 nA | 2.30 nA | fast_hot | extracted macro |
| Active current | at most 450 uA | 254 uA | tt | extracted macro |
| CMFB phase margin, weaker loop | at least 45 deg (target 60 deg) | 57.0 deg | fast_hot | extracted sections, bias block and buffer, schematic top level |
| SAR droop, 800 kHz tone sampled at 16 MS/s | at most 0.2 dB | 0.106 dB | slow_cold | extracted macro |
| Model cutoff against the transistors' | at most 5% | 0.41% | fast_hot | model against the extracted macro |
| Model's sawtooth rejection less the transistors' worst seed, 200 kHz and 2.8 MHz | at most 1 dB | -0.58 dB | slow_cold, 200 kHz | model against the extracted macro |

The wide configuration's corners are the three sign-off corners and the five crossings, and the mode change rows run at all eight, at -40, 27 and 85 C each. The mode change rows run benches/mode.sp, which wakes the whole extracted macro at bw = 0 through the co-simulated sequencer, changes wide 30 ns after a clock edge once ready has risen, and reads the time from the change to ready, the errors at ready and the largest common-mode excursion of either section from the change to ready.

### Power

| Figure | Value | Conditions | Source |
|---|---|---|---|
| Active current | 254 uA, of which the buffer draws about 81 uA | tt, 1.8 V, 27 C | extracted macro |
| Power-down current of the filter | 1.95 nA (2.30 nA at bw = 1) | ff, 1.98 V, 85 C | extracted macro |
| Power-down current, worst process | 1.92 nA | ff, 1.98 V, 85 C | schematic, crossings configuration |
| Sequencer leakage, asleep | 995 nW, 510 nA at 1.95 V | ff_100C_1v95 Liberty, 100 C | routed sequencer, flow bench of the arrevo configuration at commit 3b4490e |

Precharge is low in sleep, so the four integrating nodes float with no path to vcm, and the switches to vcm do not leak there: their PMOS devices are standard Vt, and their lvt NMOS devices then have their gate 0.9 V below vcm. At 85 C and both supply ends the crossings configuration reads 1.47 to 1.92 nA at every process (ss, ff, fs, sf and tt). Before this, the PMOS loads' leakage reached vcm through the precharge switches and fs read 63.4 nA at 1.98 V. The figures assume that vcm is held at 0.9 V in sleep. With vcm driven to 0 V the lvt switches leak, and the macro drew 19.5 nA (ff), 22.6 nA (fs) and 4.0 nA (tt) at 1.98 V and 85 C in schematic runs of these switches on commit 26cf8a2. The nodes take time to float up after sleep begins: at fs, 1.98 V and 85 C the current is 84 nA 30 us after sleep, 62 nA after 300 us and 1.7 nA after 1 ms, and at ff 19 nA after 1 ms and 1.9 nA after 3 ms (schematic, the same runs).

The sequencer's leakage is drawn from the chip's logic supply, not from the filter's vdd pin, so it is not part of the power-down row. It is stated at 100 C because that is the hottest fast library of the kit. It grew from 729 nW with the mode logic (61 cells, one of them the kit's flip-flop with set and clear). The hold library, ff_n40C_1v95, gives 0.47 nW on the same netlist and must not be used for leakage.

## Curves

The magnitude response at the three corners, each at -40, 27 and 85 C, in both modes. The darker band is the specification's cutoff window for bw = 0, the lighter one the 2 Mb/s window for bw = 1.

![Magnitude response](magnitude.png)

Ripple rejection from 10 kHz to 10 MHz in both bandwidths, one panel each. The lines are the model at each corner, fitted on or above the envelope of the ten mismatch seeds' .ac transfers, which are the shaded bands, and the squares are the worst seed's transistor transient with a 20 mVpp sawtooth at 200 kHz and 2.8 MHz. `make model-sweep` drew it at commit 101b1ca, before the precharge switches were widened. The table behind it is in [the model's ripple sweep](model_sweep.md).

![Ripple rejection](model_ripple_sweep.png)

The output spectrum of the SFDR run with 200 kHz ripple, at the worst corner and sample. The largest spur is the third harmonic at 150 kHz, at -61.2 dBc, and the second harmonic, which mismatch lets through, is at about -69 dBc. The ripple at 200 kHz shares its bin with the tone's fourth harmonic, and together they sit about 94 dB below the tone.

![SFDR spectrum](sfdr_spectrum.png)

The wake-up transient at slow_cold and 85 C with a static 100 mV differential input, at the buffered pins. In power-down the buffer's tails are off and its outputs drift up on leakage, here to about 1.15 V. Precharge rises with wake and pulls the integrating nodes to vcm. Once en rises and section 2's bias line comes up (about 1 us later), the buffer pulls the pins to the sections' precharged vcm, and they sit at vcm before precharge is released at 3.25 us. The pins therefore carry no valid level until about 1 us after en. Precharge then releases a common-mode excursion of a few mV, and ready rises at 8.75 us.

![Wake-up](wake.png)

The change from bw = 0 to bw = 1 at slow_cold and 85 C, from the mode testbench: wide rises 30 ns after a clock edge at 9.03 us, ready drops at once, precharge rises on the second clock edge and bw on the third, and ready returns 7.72 us after the change with the output settled at the new bandwidth.

![Mode change](mode.png)

The drawn macro, 656.7 x 506.4 um, from build/gds/arrevo_filter.gds. Section 1 is on the left and section 2, mirrored, on the right, with the buffer at the top of the gap between them, the balance MIMs to its left and the bias block at the bottom centre.

![Macro layout](filter_layout.png)

The drawn integrator section, 314.3 x 387.5 um (0.122 mm2), from build/gds/arrevo_section.gds. The MIM bank is in the middle, 11 columns of 4 units, with the bank switches and plate resets under pair A on its left.

![Section layout](section_layout.png)

Each plot names its run in its footer. `make datasheet-plots` reruns the ac, wake, mode and sfdr benches with `signoff sim` and redraws the magnitude, wake, mode and spectrum plots with `tools/datasheet_plots.py`, together with the layouts, which `layout/plot_layout.py` renders from the GDS. `make model-sweep` redraws the ripple plot.

## Model

`model/arrevo_filter_model.sv` is a real-number SystemVerilog model for the chip's simulations. It runs in Icarus (`iverilog -g2012`) and has the filter's pins as real ports, with en, pre and bw as logic. It advances the two integrators in fixed steps of 2 ns, which is 50 steps per period at 10 MHz:

    dv1/dt = w1 (g (inp - inn) - v2) + r1(vdd)
    dv2/dt = w2 (v1 - v2) + r2(vdd)
    outp, outn = vcm +/- v2/2,  w1 = 2 pi f0 Q,  w2 = 2 pi f0 / Q

Here r1 and r2 are currents into the integrating nodes driven by the supply's deviation from its 200 us running mean, each with a conductive and a capacitive part. bw selects a second set of f0, Q, gain and ripple terms (the Wide parameters). While pre is high both nodes are held at zero, so the outputs sit at vcm, and while en is low the outputs sit at vdd, where the off buffer's leakage takes the pins. The bias starts with a time constant of 400 ns after en rises (an estimate that no bench measures), and idd is the active current while en is high and the leakage while it is low. A change of bw while en is high and pre is low counts in the model's `mode_errors` and raises an $error, since the transistors' plates would carry their charge into the nodes.

Its defaults are the model bench's figures at tt and 27 C in both modes at commit 101b1ca, before the precharge switches were widened (F0Hz 383.86 kHz, about 0.5% above the figure below). For a chip simulation pass the parameters below, which the model bench gives at each corner, the Wide ones from the wide configuration's run.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| F0Hz | 381.9 kHz | 319.1 kHz | 471.8 kHz |
| Q | 0.919 | 0.914 | 0.922 |
| PassbandGain | 0.974 | 0.972 | 0.975 |
| Ripple1PerS | 778.2 | 820.5 | 771.7 |
| Ripple2PerS | 1296.5 | 1502.1 | 1218.9 |
| Ripple2Feed | 3.07e-4 | 3.81e-4 | 2.51e-4 |
| WideF0Hz | 778.8 kHz | 656.9 kHz | 951.7 kHz |
| WideQ | 0.885 | 0.877 | 0.891 |
| WidePassbandGain | 0.974 | 0.972 | 0.975 |
| WideRipple1PerS | 1409.8 | 1632.5 | 1347.8 |
| WideRipple2PerS | 2797.0 | 3871.0 | 2427.0 |
| WideRipple2Feed | 2.94e-4 | 3.64e-4 | 2.37e-4 |
| Cutoff, model / transistors, bw = 0 | 0.4660 / 0.4650 MHz | 0.3882 / 0.3872 MHz | 0.5767 / 0.5753 MHz |
| Cutoff, model / transistors, bw = 1 | 0.9305 / 0.9271 MHz | 0.7802 / 0.7774 MHz | 1.1419 / 1.1373 MHz |
| Rejection at 200 kHz, model / worst seed, bw = 0 | 67.8 / 70.6 dB | 65.4 / 66.4 dB | 69.9 / 73.0 dB |
| Rejection at 2.8 MHz, model / worst seed, bw = 0 | 70.2 / 71.0 dB | 68.3 / 68.9 dB | 71.9 / 72.6 dB |
| Rejection at 200 kHz, model / worst seed, bw = 1 | 67.5 / 68.9 dB | 63.7 / 64.3 dB | 70.2 / 71.9 dB |
| Rejection at 2.8 MHz, model / worst seed, bw = 1 | 70.5 / 71.4 dB | 68.5 / 69.2 dB | 72.3 / 72.9 dB |

The model bench (`model/model_bench.py`, the command bench model of the arrevo configuration at bw = 0 and of the wide configuration at bw = 1) takes these figures at each corner from its own simulations of the extracted section, bias block and buffer: Gm of each transconductor with its outputs held, each integrating node with its real loads (the balance MIMs and the drawn top level's wiring, 99 fF on midp and midn and 77 fF on section 2's nodes, are stated in the bench), and the whole extracted macro's response. The table comes from the model runs of the CI at commit 3b4490e. Ripple1Feed and WideRipple1Feed are 0 at every corner. The ripple path is fitted to the envelope of ten .ac runs of the supply-to-differential transfer with the ripple row's mismatch seeds (the largest transfer at each frequency, 10 kHz to 100 MHz), on or above it, and raised where the model's estimated sawtooth rejection comes within 0.5 dB of the worst seed's. The worst seed differs with frequency (seed 1 below the cutoff, seed 8 above it), and the model's three independent terms cannot follow both, so the model is pessimistic: it reads 0.6 to 3.1 dB less rejection than the transistors' worst seed at 200 kHz and 2.8 MHz over the corners and modes, and up to about 2.8 dB less for sines across the band. Its rows hold it to no more than 1 dB optimistic.

## Limits of this release

Nothing in the specification is left unmet or unbuilt. The CMFB phase margin is taken without the top level's own wiring, because its bench must open the loop inside the macro. The macro is 0.333 mm2, over its 0.30 mm2 target, and each section 0.122 mm2 against 0.10 mm2. At bw = 1 the CMFB phase margin is 57.0 deg at fast_hot, under the 60 deg design target, though over the 45 deg limit. The differential output offset is 2.98 mV rms over 20 seeds at tt, against the plan's 2 mV target. With mismatch, some samples of the whole extracted macro, woken by its sequencer at fast_hot and 85 C, put the pins' common mode at ready more than 10 mV from vcm, and so did a sample at slow_cold and -40 C. It is a static error of the buffer and the CMFB loop, not settling. The wake rows, which run without mismatch, do not bound it. At each wake the precharge pulls the integrating nodes from where they floated in sleep to vcm through the vcm pin, about 61 pC at 85 C: the pin steps by up to 683 mV through the benches' 1 kOhm source and is back within 1 mV in about 0.5 us, so other users of that reference see the step. In power-down the buffered pins drift up towards vdd and return to vcm about 1 us after en rises, before precharge is released. The sequencer's leakage comes from Liberty at 100 C, not from a simulation at 85 C. Linearity against amplitude ([the table](linearity.md), `make linearity` at commit 942ed90, before the precharge switches were widened, bw = 0, flat supply): SFDR falls to 40 dB at 0.94 to 0.99 Vpp and the gain 1 dB under its small-signal value at 1.30 to 1.66 Vpp differential over tt, slow_cold and fast_hot, which give 66.9 to 67.4 dB and 69.1 to 70.7 dB of dynamic range against the output noise. At slow_cold SFDR dips to 40.8 dB at 0.8 Vpp before it recovers, and the SFDR row at 200 mVpp with ripple fell from 63.9 to 61.2 dB between the CI runs at commits bd8e9bd and 3b4490e, so the linearity table is not yet taken on this release's macro. Between those runs the precharge switches changed and the supply sawtooth became a repeating PWL, which read the same SFDR in the one run compared (tt, 2.8 MHz, no mismatch); the cause was not isolated further.
