# Arrevo datasheet

Arrevo is a second-order, fully differential gm-C lowpass for the receive baseband of a Bluetooth Low Energy radio, delivered as a hard macro on SKY130. Its -3 dB point lies between 0.35 and 0.65 MHz at every corner without trimming, and the bw pin doubles it to 0.70 to 1.30 MHz for the 2 Mb/s mode of BLE 5. It runs straight from the rail of a PFM boost converter and rejects the converter's ripple itself: every signal path is differential, each integrator node has its own common-mode feedback, and matched devices keep the ripple from turning differential. It sleeps between packets and wakes within 10 us under a small sequencer on the chip's 8 MHz clock.

The filter is two identical integrator sections and an output buffer. Section 1 integrates the input against the output, and section 2 is a lossy integrator that drives the buffer, a unity-gain follower on each side, which drives the pins. Each section holds two res_high_po-degenerated transconductors with cascoded PMOS loads, a MIM bank of about 10.6 pF a side, of which 12 of 22 units switch off at bw = 1, a differential-difference CMFB amplifier and precharge switches. Section 1's outputs carry a 0.1 pF MIM a side, which balances the buffer's inputs on section 2 and keeps Q near 1.

```
 inp, inn --> section 1 --> midp, midn --> section 2 --+--> buffer --> outp, outn --> SAR ADC, 1 pF a side
                  ^                                     |
                  +------------- inverted --------------+
 iref --> bias --> both sections        wake, clk --> sequencer --> en, pre, ready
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

The sequencer sits in the chip's logic domain (sky130_fd_sc_hd, 1.8 V) and drives en and pre through kit inverters powered from the filter's rail.

| Sequencer pin | Direction | Description |
|---|---|---|
| clk | input | 8 MHz chip clock, which must run from the rising wake until ready |
| rst_n | input | asynchronous reset, active low |
| wake | input | 1 wakes the filter. A low wake puts it to sleep at once, with or without a clock. |
| bias_en | output | to en |
| precharge | output | to pre |
| ready | output | 1 once the output has settled |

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

A rising wake passes a two-flip-flop synchroniser and raises bias_en with precharge still high. The bias block brings every gate line up within about 1.3 us through start-up kickers that switch themselves off, and precharge is released 16 cycles after bias_en (2 us), once every bias line is within 2% of its final value. Ready rises 44 cycles later, on the 62nd clock edge after wake (7.75 us). By then a 100 mV step has settled to well under 1 mV, even at the slowest cutoff that the specification allows.

## ADC interface

The pins are driven by arrevo_buffer, a unity-gain follower on each side, so a SAR ADC's switched sampling capacitor loads the buffer and not the filter. A SAR connects its capacitor to each pin for the track phase and returns it to its own common mode for the conversion, which pulls the pin about halfway back to that common mode at the start of every track phase. The buffer restores the pin within the 31 ns track of a 16 MS/s converter. Each follower is a single-stage OTA with an NMOS input, about 40 uA in its tail, and a 0.25 pF MIM on its output that keeps it stable while the ADC's capacitor is switched away.

| Figure | Value | Conditions | Source |
|---|---|---|---|
| Load characterised | 1 pF per side, track for half of each period, up to 16 MS/s | | |
| Output common mode | vcm within 4.71 mV at ready | fast_hot, 85 C | extracted macro, row wake_common_mode |
| Buffer's own common-mode error | -3.8 to +3.6 mV | slow_cold to fast_hot, buffer alone | schematic, operating point |
| Buffer current | about 81 uA of the 254 uA active current | tt | extracted macro, active current with and without the buffer |
| Buffer phase margin, 1 pF and the pin's wiring alone (10 fF) | 62.3 deg at worst, 71.5 deg with 1 pF | fast_hot, 10 fF | extracted buffer, `signoff run signoff/buffer.toml` at commit 4152266 |
| SAR droop at 16 MS/s, 400 kHz, 200 mVpp | 0.111 dB at worst, 0.015 dB at tt | slow_cold, 85 C | extracted macro, row sar_droop |

The droop is the gain into a static 1 pF less the gain of the tone sampled at the end of each track phase. Against the sample rate at tt (`make sar-sweep`, the extracted macro at commit f57c9b4 with documents being edited, 2026-12-23):

| Sample rate | 2 MS/s | 4 MS/s | 8 MS/s | 16 MS/s |
|---|---|---|---|---|
| Droop, buffered | -0.02 dB | -0.02 dB | -0.02 dB | -0.01 dB |
| Droop, section 2 on the pins directly | 0.51 dB | 1.10 dB | 2.15 dB | 3.91 dB |

The second line is what direct drive cost on the macro before the buffer (commit 415bf18 with the SAR testbench added, extracted). There the ADC's mean load of fs Cs (8 uS at 8 MS/s) sat beside a Gm of about 12.7 uS, so section 2 lost Q and the slow end of the cutoff moved out of the window at 8 MS/s (0.298 MHz at slow_cold and 85 C). The buffer adds its own offset to the filter's, and that differential offset over mismatch has not been measured yet.

## Performance

Every figure below is the worst over the sign-off corners, which are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and MIMs high) and fast_hot (ff, 1.98 V, 85 C, resistors and MIMs low), with the rows marked "-40, 27 and 85 C" run at all three temperatures at each corner. The filter's rows come from `signoff run signoff/arrevo.toml` at commit 2f47c78 (signoff 1.6c, 2026-12-23, SIGNOFF PASS, in a clean clone's CI), with bw = 0. Every filter bench simulates the whole macro extracted from its layout (capacitance only), buffer included, with the benches' kit inverters extracted too. The CMFB phase margin is the one exception: its bench opens the loop at the sense ports, so it runs the schematic top level with the sections, the bias block and the buffer extracted, without the top level's own wiring of about 100 fF on each integrating node. Rows with mismatch use 10 (ripple) and 5 (SFDR) fixed-seed samples at each corner and ripple frequency. Ripple is a 20 mVpp sawtooth on vdd, at 200 kHz and at 2.8 MHz.

| Parameter | Limit | Worst | Where | Source |
|---|---|---|---|---|
| -3 dB cutoff, untrimmed, at -40, 27 and 85 C | 0.35 to 0.65 MHz | 0.3633 MHz (0.6261 MHz at the fast end) | slow_cold, 85 C (fast_hot, -40 C) | extracted macro |
| Ripple rejection, supply to differential output | at least 40 dB (stretch 50 dB) | 64.6 dB | slow_cold, 200 kHz, sample 1 | extracted macro |
| SFDR, 50 kHz at 200 mVpp differential, with ripple | at least 40 dB | 63.9 dB | slow_cold, 200 kHz, sample 4 | extracted macro |
| Output noise, 10 kHz to 1 MHz, differential | at most 200 uVrms | 154.6 uVrms | fast_hot | extracted macro, .noise estimate |
| Enable to ready, at -40, 27 and 85 C | at most 10 us | 7.75 us | every corner | extracted macro, sequencer in d_cosim |
| Output common mode at ready, against vcm, at the pins | at most 10 mV | 4.71 mV | fast_hot, 85 C | extracted macro |
| Differential output at ready, against its final value | at most 2 mV | 0.26 mV | slow_cold, -40 C | extracted macro |
| Power-down current (vdd pin) | at most 100 nA (stretch 20 nA) | 20.3 nA | fast_hot | extracted macro |
| Active current | at most 450 uA | 254 uA | tt | extracted macro |
| 50 kHz over 2 MHz at the output, whole filter woken by its sequencer | at least 18 dB | 28.8 dB at tt, 25.1 dB worst | fast_hot | extracted macro, sequencer in d_cosim |
| CMFB phase margin, weaker loop | at least 45 deg | 72.4 deg | fast_hot | extracted sections, bias block and buffer, schematic top level |
| SAR droop, 400 kHz tone sampled at 16 MS/s, every corner and slow_cold at 85 C (own row) | at most 0.2 dB | 0.111 dB | slow_cold, 85 C | extracted macro |
| Model cutoff against the transistors' | at most 5% | 0.24% | slow_cold | model against the extracted macro |
| Sequencer bench around the model, failed checks | 0 | 0 | | RTL in Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | RTL in Icarus |
| Sequencer setup slack, slow and fast corners, 5% derate | at least 0 ns | 6.40 ns | slow | routed sequencer, stock OpenROAD flow |
| Sequencer hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.144 ns | fast | routed sequencer, stock OpenROAD flow |
| Sequencer routing and antenna violations | 0 | 0 | | routed sequencer, stock OpenROAD flow |

Every row is met. Of the stretch figures, ripple rejection is met and power-down current is missed by 0.3 nA (20.3 against 20 nA), which the output buffer's leakage adds. Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.

The drawn macro's own symmetry is held apart by `signoff run signoff/macro.toml` at the same commit: the ripple testbench on the whole extracted macro with no mismatch gives 108.1 dB at 200 kHz and 108.2 dB at 2.8 MHz at tt with bw = 0 (106.7 dB at worst, fast_hot at 200 kHz), and 100.3 dB at tt with bw = 1 (97.7 dB at worst, fast_hot at 2.8 MHz). The mismatch samples set the ripple figure above. The buffer's pins need care here, because at 2.8 MHz they are about 2.5 kOhm nodes and 1 fF of extra coupling to vdd on one of them costs about 20 dB of this figure. The bias block alone (`signoff run signoff/bias.toml`) brings every output line to within 2% of its final value 1.28 us after en rises at worst (slow_cold, 85 C), which leaves 0.7 us before precharge is released.

The same figures were also taken at the crossings of the specification's ranges (ss at 1.62 V and 85 C with resistors and MIMs high, ff at 1.62 V and 85 C and at 1.62 V and -40 C with them low, fs at 1.62 V and 85 C, ff at 1.98 V and -40 C with them high) by `signoff run signoff/crossings.toml` at commit 2f47c78, with every block schematic. The least drain-source margin over the saturated devices of both sections and the buffer, at rest and at both peaks of the SFDR tone, is 48.2 mV (fs, 1.62 V, 85 C), SFDR with ripple is 64.9 dB at worst, the CMFB phase margin is at least 72.8 deg (57.3 deg at bw = 1), the buffer's at least 62.7 deg, and the wake figures stay within 7.75 us, 5.18 mV of common-mode error at the pins and 0.30 mV of differential error.

### 2 Mb/s mode

With bw = 1 the filter has twice the bandwidth. `signoff run signoff/wide.toml` at commit 2f47c78 (the same CI, SIGNOFF PASS) holds it to the project's own limits, which are the specification's with the bandwidth doubled, on the same extracted macro. Its ripple and SFDR rows use 5 fixed-seed samples at each corner and ripple frequency.

| Parameter | Limit | Worst | Where | Source |
|---|---|---|---|---|
| -3 dB cutoff, untrimmed, at -40, 27 and 85 C and at the five crossings | 0.70 to 1.30 MHz | 0.7336 MHz (1.2424 MHz at the fast end) | slow_cold, 85 C (fast_hot, -40 C) | extracted macro |
| Ripple rejection, supply to differential output | at least 40 dB | 62.1 dB | slow_cold, 200 kHz, sample 1 | extracted macro |
| SFDR, 100 kHz at 200 mVpp differential, with ripple | at least 40 dB | 64.9 dB | slow_cold, 2.8 MHz, sample 4 | extracted macro |
| Output noise, 10 kHz to 2 MHz, differential | at most 283 uVrms | 213.5 uVrms | fast_hot | extracted macro, .noise estimate |
| Enable to ready, at -40, 27 and 85 C | at most 10 us | 7.75 us | every corner | extracted macro, sequencer in d_cosim |
| Output common mode at ready, against vcm | at most 10 mV | 4.71 mV | fast_hot, 85 C | extracted macro |
| Differential output at ready, against its final value | at most 2 mV | 0.0005 mV | slow_cold, -40 C | extracted macro |
| Power-down current (vdd pin) | at most 100 nA | 20.3 nA | fast_hot | extracted macro |
| Active current | at most 450 uA | 254 uA | tt | extracted macro |
| CMFB phase margin, weaker loop | at least 45 deg (target 60 deg) | 56.8 deg | fast_hot | extracted sections, bias block and buffer, schematic top level |
| SAR droop, 800 kHz tone sampled at 16 MS/s | at most 0.2 dB | 0.106 dB | slow_cold | extracted macro |

bw may change only while pre is high. The switched units' bottom plates float at bw = 1 and keep the charge of their last connection, so a change while the filter runs would leave them charged to the signal of that moment. Under precharge a reset switch on each plate holds it at vss, whatever bw is, so every wake and every change of bw made under precharge leaves the plates at vss with their nodes at vcm. The sequencer does not drive bw yet. A chip holds it steady from before wake until sleep.

### Power

| Figure | Value | Conditions | Source |
|---|---|---|---|
| Active current | 254 uA, of which the buffer draws about 81 uA | tt, 1.8 V, 27 C | extracted macro |
| Power-down current of the filter | 20.3 nA | ff, 1.98 V, 85 C | extracted macro |
| Power-down current, worst process | 63.4 nA | fs, 1.98 V, 85 C | schematic, crossings configuration |
| Sequencer leakage, asleep | 729 nW, 374 nA at 1.95 V | ff_100C_1v95 Liberty, 100 C | routed sequencer (`flow/run.sh` at commit ed646ac) |

Power-down current depends on the process more than on the supply. At 85 C and 1.98 V the crossings configuration reads 63.4 nA at fs, 19.8 nA at ff, 6.4 nA at sf, 4.3 nA at tt and 1.7 nA at ss (commit 4152266, with the buffer; before it the same runs read 62.0, 18.5, under 1, 3.3 and under 1 nA). The design review's reading of the power-down operating point at fs (Arrevo design review, Review of the drawn filter) traced it to the PMOS loads and cascodes (pfet_01v8_lvt, gates at vdd), which leak into each output node, and the precharge switches, which carry that current to vcm. Every process stays under the specification's 100 nA. The buffer adds 1 to 6 nA, most at sf, and the extracted macro at fast_hot misses the 20 nA stretch figure by 0.3 nA.

The sequencer's leakage is drawn from the chip's logic supply, not from the filter's vdd pin, so it is not part of the power-down row. It is stated at 100 C because that is the hottest fast library of the kit. The hold library, ff_n40C_1v95, gives 0.47 nW on the same netlist and must not be used for leakage.

## Curves

The magnitude response at the three corners, each at -40, 27 and 85 C, in both modes. The darker band is the specification's cutoff window for bw = 0, the lighter one the 2 Mb/s window for bw = 1.

![Magnitude response](magnitude.png)

Ripple rejection from 10 kHz to 10 MHz. The lines are the model, fitted at each corner to the mismatch seed with the largest supply transfer at 200 kHz, and the shaded bands are the ten seeds' .ac transfers. The squares are that seed's transistor transient with a 20 mVpp sawtooth at 200 kHz and 2.8 MHz. The plot was made at commit 8bc10d3 on the macro before the buffer, where the fit missed the transfer near and above the cutoff by 9 to 12 dB and the model read up to 5.0 dB (200 kHz) and 11.8 dB (2.8 MHz) more rejection than the transistors. With the buffer the model section below gives the present figures. The table behind it is in [the model's ripple sweep](model_sweep.md).

![Ripple rejection](model_ripple_sweep.png)

The output spectrum of the SFDR run with 200 kHz ripple, at the worst corner and sample. The largest spur is the third harmonic at 150 kHz. The ripple at 200 kHz shares its bin with the tone's fourth harmonic, and together they sit about 89 dB below the tone.

![SFDR spectrum](sfdr_spectrum.png)

The wake-up transient at slow_cold and 85 C with a static 100 mV differential input, at the buffered pins. In power-down the buffer's tails are off and its outputs drift up on leakage, here to about 1.45 V. Once en rises and section 2's bias line comes up (about 1 us later), the buffer pulls the pins to the sections' precharged vcm, with a dip to 0.84 V and a peak of 1.0 V, and they sit at vcm before precharge is released at 3.25 us. The pins therefore carry no valid level until about 1 us after en. Precharge then releases a common-mode excursion of a few mV, and ready rises at 8.75 us.

![Wake-up](wake.png)

The drawn macro, 656.7 x 506.4 um, from build/gds/arrevo_filter.gds. Section 1 is on the left and section 2, mirrored, on the right, with the buffer at the top of the gap between them, the balance MIMs to its left and the bias block at the bottom centre.

![Macro layout](filter_layout.png)

The drawn integrator section, 314.3 x 387.5 um (0.122 mm2), from build/gds/arrevo_section.gds. The MIM bank is in the middle, 11 columns of 4 units, with the bank switches and plate resets under pair A on its left.

![Section layout](section_layout.png)

Each plot names its run in its footer. `make datasheet-plots` reruns the ac, wake and sfdr benches with `signoff sim` and redraws the magnitude, wake and spectrum plots with `tools/datasheet_plots.py`, together with the layouts, which `layout/plot_layout.py` renders from the GDS. `make model-sweep` redraws the ripple plot.

## Model

`model/arrevo_filter_model.sv` is a real-number SystemVerilog model for the chip's simulations. It runs in Icarus (`iverilog -g2012`) and has the filter's pins as real ports, with en and pre as logic. It advances the two integrators in fixed steps of 2 ns, which is 50 steps per period at 10 MHz:

    dv1/dt = w1 (g (inp - inn) - v2) + r1(vdd)
    dv2/dt = w2 (v1 - v2) + r2(vdd)
    outp, outn = vcm +/- v2/2,  w1 = 2 pi f0 Q,  w2 = 2 pi f0 / Q

Here r1 and r2 are currents into the integrating nodes driven by the supply's deviation from its 200 us running mean, each with a conductive and a capacitive part. While pre is high both nodes are held at zero, so the outputs sit at vcm. The bias starts with a time constant of 400 ns after en rises, and idd is the active current while en is high and the leakage while it is low.

Its defaults are the model bench's figures at tt and 27 C from an earlier release (F0Hz 378.94 kHz). For this release pass the parameters below, which the model bench gives at each corner. The model has no bw input yet, so it stands for bw = 0 only.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| F0Hz | 383.9 kHz | 320.6 kHz | 474.5 kHz |
| Q | 0.919 | 0.914 | 0.921 |
| PassbandGain | 0.974 | 0.972 | 0.975 |
| Ripple1PerS | 919.4 | 1450.9 | 795.1 |
| Ripple2PerS | -315.0 | -218.8 | -315.4 |
| Ripple2Feed | 0.00015 | 0.00024 | 0.00013 |
| Cutoff, model / transistors | 0.4684 / 0.4674 MHz | 0.3900 / 0.3890 MHz | 0.5800 / 0.5786 MHz |
| Rejection at 200 kHz, model / transistors | 69.9 / 68.8 dB | 64.8 / 64.6 dB | 72.4 / 71.0 dB |
| Rejection at 2.8 MHz, model / transistors | 76.3 / 72.9 dB | 72.6 / 67.8 dB | 77.8 / 75.6 dB |

The model bench (`model/model_bench.py`, the command bench model of the arrevo configuration) takes these figures at each corner from its own simulations of the extracted section, bias block and buffer: Gm of each transconductor with its outputs held, each integrating node with its real loads (the balance MIMs and the drawn top level's wiring, 99 fF on midp and midn and 77 fF on section 2's nodes, are stated in the bench), and the whole extracted macro's response. The table comes from the model runs of `signoff run signoff/arrevo.toml` at commit 2f47c78. Ripple1Feed is 0 at every corner. Its ripple path comes from ten .ac runs of the supply-to-differential transfer with the ripple row's mismatch seeds, fitted to the seed with the largest transfer at 200 kHz (seed 1 at every corner), with a fit error of 4.8 to 5.3 dB. The model's ripple path is an approximation and is optimistic, by up to 1.4 dB at 200 kHz and 4.8 dB at 2.8 MHz, because its four terms cannot follow that seed's transfer above the cutoff. Use the transistor figures above for a margin. The ripple plot and the model's ripple sweep (`make model-sweep`) were last made at commit 8bc10d3, before the buffer, and have not been redrawn.

## Limits of this release

Nothing in the specification is left unmet or unbuilt. The model and the sequencer know only bw = 0. The CMFB phase margin is taken without the top level's own wiring, because its bench must open the loop inside the macro. The model's ripple path is optimistic on the extracted macro, as the model section says. The macro is 0.333 mm2, over its 0.30 mm2 target, and each section 0.122 mm2 against 0.10 mm2. At bw = 1 the CMFB phase margin is 56.8 deg at fast_hot, under the 60 deg design target, though over the 45 deg limit. Power-down current misses the 20 nA stretch figure at every corner and process that runs hot except ss, sf and tt (20.3 nA at fast_hot, 63.4 nA at fs and 85 C). The buffer's differential offset over mismatch, and the filter's, are not stated yet. In power-down the buffered pins drift up to about 1.45 V (slow_cold, 85 C) and return to vcm about 1 us after en rises, before precharge is released. The sequencer's leakage comes from Liberty at 100 C, not from a simulation at 85 C.
