# Arrevo datasheet

Arrevo is a second-order, fully differential gm-C lowpass for the receive baseband of a Bluetooth Low Energy radio, delivered as a hard macro on SKY130. Its -3 dB point lies between 0.35 and 0.65 MHz at every corner without trimming. It runs straight from the rail of a PFM boost converter and rejects the converter's ripple itself: every signal path is differential, each integrator node has its own common-mode feedback, and matched devices keep the ripple from turning differential. It sleeps between packets and wakes within 10 us under a small sequencer on the chip's 8 MHz clock.

The filter is two identical integrator sections. Section 1 integrates the input against the output, and section 2 is a lossy integrator that drives the output pins. Each section holds two res_high_po-degenerated transconductors with cascoded PMOS loads, a MIM capacitor pair of about 9.8 pF a side, a differential-difference CMFB amplifier and precharge switches. Section 1's outputs carry a 1 pF MIM a side, which balances the ADC's sampling capacitance on section 2 and keeps Q near 1.

```
 inp, inn --> section 1 --> midp, midn --> section 2 --> outp, outn --> ADC, 1 pF a side
                  ^                                          |
                  +--------------- inverted -----------------+
 iref --> bias --> both sections        wake, clk --> sequencer --> en, pre, ready
```

## Pins

| Pin | Direction | Position on the macro's edge | Description |
|---|---|---|---|
| vdd | supply | right edge, y 257.4 to 267.4 um, met4 and met5, and the inner ring | 1.62 to 1.98 V, converter ripple allowed |
| vss | supply | outer ring on every edge, 3 um of met4 and met5 | ground |
| inp | input | left edge, y 414.0 to 414.6 um, met3 | differential input at common mode vcm, characterised with a 5 kOhm source per side |
| inn | input | left edge, y 416.8 to 417.4 um, met3 | |
| outp | output | top edge, x 343.1 to 343.7 um, met3 | differential output into an ADC sampling capacitance of 1 pF per side |
| outn | output | top edge, x 340.3 to 340.9 um, met3 | |
| vcm | input | bottom edge, x 212.5 to 213.1 um, met3 | common-mode reference, 0.9 V, characterised with a 1 kOhm source |
| iref | input | bottom edge, x 328.0 to 328.6 um, met3 | 5 uA reference current into the pin. The pin opens in power-down. |
| en | input | bottom edge, x 208.3 to 208.9 um, met3 | 1 enables the bias, 0 is power-down |
| pre | input | bottom edge, x 209.7 to 210.3 um, met3 | 1 holds every integrator node at vcm |

The macro is 656.7 x 524.7 um (0.345 mm2), and positions are from its lower-left corner. Its LEF abstract is lef/arrevo_filter.lef, and xschem/arrevo_filter.sym places it in an xschem schematic. The vss ring runs round the outside and the vdd ring inside it. Both are reachable from a chip's grid at the macro's edge, vss on every side and vdd on the right, where it passes through a gap in the vss ring. The LEF obstructs every layer from li1 to met5 over the whole macro, apart from the pins.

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
| Load | 1 pF per side |
| Reference current | 5 uA, from a PMOS mirror on its own rail |
| Common-mode reference | 0.9 V through 1 kOhm |

## Wake-up

A rising wake passes a two-flip-flop synchroniser and raises bias_en with precharge still high. The bias block brings every gate line up within about 1.3 us through start-up kickers that switch themselves off, and precharge is released 16 cycles after bias_en (2 us), once every bias line is within 2% of its final value. Ready rises 44 cycles later, on the 62nd clock edge after wake (7.75 us). By then a 100 mV step has settled to well under 1 mV, even at the slowest cutoff that the specification allows.

## Performance

Every figure below is the worst over the sign-off corners, which are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and MIMs high) and fast_hot (ff, 1.98 V, 85 C, resistors and MIMs low), with the rows marked "-40, 27 and 85 C" run at all three temperatures at each corner. The filter's rows come from `signoff run signoff/arrevo.toml` at commit 89c4147 (signoff 1.6c, 2026-12-23, SIGNOFF PASS). Every filter bench simulates the whole macro extracted from its layout (capacitance only), with the benches' kit inverters extracted too. The CMFB phase margin is the one exception: its bench opens the loop at the sense ports, so it runs the schematic top level with the sections and bias block extracted, without the top level's own wiring of about 100 fF on each integrating node. Rows with mismatch use 10 (ripple) and 5 (SFDR) fixed-seed samples at each corner and ripple frequency. Ripple is a 20 mVpp sawtooth on vdd, at 200 kHz and at 2.8 MHz.

| Parameter | Limit | Worst | Where | Source |
|---|---|---|---|---|
| -3 dB cutoff, untrimmed, at -40, 27 and 85 C | 0.35 to 0.65 MHz | 0.3622 MHz (0.6151 MHz at the fast end) | slow_cold, 85 C (fast_hot, -40 C) | extracted macro |
| Ripple rejection, supply to differential output | at least 40 dB (stretch 50 dB) | 68.2 dB | slow_cold, 200 kHz, sample 5 | extracted macro |
| SFDR, 50 kHz at 200 mVpp differential, with ripple | at least 40 dB | 62.7 dB | slow_cold, 200 kHz, sample 5 | extracted macro |
| Output noise, 10 kHz to 1 MHz, differential | at most 200 uVrms | 154.7 uVrms | fast_hot | extracted macro, .noise estimate |
| Enable to ready, at -40, 27 and 85 C | at most 10 us | 7.75 us | every corner | extracted macro, sequencer in d_cosim |
| Output common mode at ready, against vcm | at most 10 mV | 2.49 mV | fast_hot, -40 C | extracted macro |
| Differential output at ready, against its final value | at most 2 mV | 0.25 mV | slow_cold, -40 C | extracted macro |
| Power-down current (vdd pin) | at most 100 nA (stretch 20 nA) | 18.7 nA | fast_hot | extracted macro |
| Active current | at most 450 uA | 173 uA | tt | extracted macro |
| 50 kHz over 2 MHz at the output, whole filter woken by its sequencer | at least 18 dB | 29.0 dB at tt, 25.4 dB worst | fast_hot | extracted macro, sequencer in d_cosim |
| CMFB phase margin, weaker loop | at least 45 deg | 72.5 deg | fast_hot | extracted sections and bias block, schematic top level |
| Model cutoff against the transistors' | at most 5% | 0.18% | slow_cold | model against the extracted macro |
| Sequencer bench around the model, failed checks | 0 | 0 | | RTL in Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | RTL in Icarus |
| Sequencer setup slack, slow and fast corners, 5% derate | at least 0 ns | 6.40 ns | slow | routed sequencer, stock OpenROAD flow |
| Sequencer hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.144 ns | fast | routed sequencer, stock OpenROAD flow |
| Sequencer routing and antenna violations | 0 | 0 | | routed sequencer, stock OpenROAD flow |

Every row is met, both stretch figures included. Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.

The drawn macro's own symmetry is held apart by `signoff run signoff/macro.toml` at the same commit: the ripple testbench on the whole extracted macro with no mismatch gives 110.4 dB at 200 kHz and 109.6 dB at 2.8 MHz at tt, and 108.4 dB at worst (fast_hot, 2.8 MHz). The drawn section alone gave 109.8 dB, so the top level's wiring costs nothing measurable, and the mismatch samples set the ripple figure above. The bias block alone (`signoff run signoff/bias.toml`) brings every output line to within 2% of its final value 1.28 us after en rises at worst (slow_cold, 85 C), which leaves 0.7 us before precharge is released.

The same figures were also taken at the crossings of the specification's ranges (ss at 1.62 V and 85 C with resistors and MIMs high, ff at 1.62 V and 85 C and at 1.62 V and -40 C with them low, fs at 1.62 V and 85 C, ff at 1.98 V and -40 C with them high) by `signoff run signoff/crossings.toml` at commit 89c4147, with every block schematic. The least drain-source margin over the saturated devices of both sections is 62.3 mV (fs, 1.62 V, 85 C), SFDR with ripple is 66.0 dB at worst, the CMFB phase margin is at least 73.1 deg, and the wake figures stay within 7.75 us, 3.6 mV of common-mode error and 0.29 mV of differential error.

### Power

| Figure | Value | Conditions | Source |
|---|---|---|---|
| Active current | 173 uA | tt, 1.8 V, 27 C | extracted macro |
| Power-down current of the filter | 18.7 nA | ff, 1.98 V, 85 C | extracted macro |
| Power-down current, worst process | 62.0 nA | fs, 1.98 V, 85 C (61.7 nA at 1.62 V) | schematic, crossings configuration |
| Sequencer leakage, asleep | 729 nW, 374 nA at 1.95 V | ff_100C_1v95 Liberty, 100 C | routed sequencer (`flow/run.sh` at commit ed646ac) |

Power-down current depends on the process more than on the supply. At 85 C the crossings configuration reads 62.0 nA at fs, 18.5 nA at ff, 3.3 nA at tt and under 1 nA at ss and sf. The design review's reading of the power-down operating point at fs (Arrevo design review, Review of the drawn filter) traced it to the PMOS loads and cascodes (pfet_01v8_lvt, gates at vdd), which leak into each output node, and the precharge switches, which carry that current to vcm. Every process stays under the specification's 100 nA, but only ff meets the 20 nA stretch figure.

The sequencer's leakage is drawn from the chip's logic supply, not from the filter's vdd pin, so it is not part of the power-down row. It is stated at 100 C because that is the hottest fast library of the kit. The hold library, ff_n40C_1v95, gives 0.47 nW on the same netlist and must not be used for leakage.

## Curves

The magnitude response at the three corners, each at -40, 27 and 85 C. The grey band is the specification's cutoff window.

![Magnitude response](magnitude.png)

Ripple rejection from 10 kHz to 10 MHz. The lines are the model, fitted at each corner to the mismatch seed with the largest supply transfer at 200 kHz, and the shaded bands are the ten seeds' .ac transfers. The squares are that seed's transistor transient with a 20 mVpp sawtooth at 200 kHz and 2.8 MHz. On the extracted macro the fit misses the transfer near and above the cutoff by 9 to 12 dB, and the model reads 1.6 to 5.0 dB more rejection than the transistors at 200 kHz and 7.4 to 11.8 dB more at 2.8 MHz (see the model section below). The table behind it is in [the model's ripple sweep](model_sweep.md).

![Ripple rejection](model_ripple_sweep.png)

The output spectrum of the SFDR run with 200 kHz ripple, at the worst corner and sample. The largest spur is the third harmonic at 150 kHz. The ripple at 200 kHz shares its bin with the tone's fourth harmonic, and together they sit about 89 dB below the tone.

![SFDR spectrum](sfdr_spectrum.png)

The wake-up transient at slow_cold and 85 C with a static 100 mV differential input. The outputs start away from vcm at time zero because the co-simulated sequencer's outputs read low in the operating point. While precharge is held, the bias start-up moves the output common mode by up to about 100 mV, and precharge pulls it back before release.

![Wake-up](wake.png)

The drawn macro, 656.7 x 524.7 um, from build/gds/arrevo_filter.gds. Section 1 is on the left and section 2, mirrored, on the right, with the balance MIMs above the gap between them and the bias block at the bottom centre.

![Macro layout](filter_layout.png)

The drawn integrator section, 314.3 x 407.2 um, from build/gds/arrevo_section.gds.

![Section layout](section_layout.png)

Each plot names its run in its footer. `make datasheet-plots` reruns the ac, wake and sfdr benches with `signoff sim` and redraws the magnitude, wake and spectrum plots with `tools/datasheet_plots.py`, together with the layouts, which `layout/plot_layout.py` renders from the GDS. `make model-sweep` redraws the ripple plot.

## Model

`model/arrevo_filter_model.sv` is a real-number SystemVerilog model for the chip's simulations. It runs in Icarus (`iverilog -g2012`) and has the filter's pins as real ports, with en and pre as logic. It advances the two integrators in fixed steps of 2 ns, which is 50 steps per period at 10 MHz:

    dv1/dt = w1 (g (inp - inn) - v2) + r1(vdd)
    dv2/dt = w2 (v1 - v2) + r2(vdd)
    outp, outn = vcm +/- v2/2,  w1 = 2 pi f0 Q,  w2 = 2 pi f0 / Q

Here r1 and r2 are currents into the integrating nodes driven by the supply's deviation from its 200 us running mean, each with a conductive and a capacitive part. While pre is high both nodes are held at zero, so the outputs sit at vcm. The bias starts with a time constant of 400 ns after en rises, and idd is the active current while en is high and the leakage while it is low.

Its defaults are the model bench's figures at tt and 27 C. At the other corners pass the parameters from the same bench.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| F0Hz | 379.4 kHz | 319.9 kHz | 464.3 kHz |
| Q | 0.920 | 0.911 | 0.928 |
| PassbandGain | 0.974 | 0.972 | 0.975 |
| Ripple1PerS | 408.0 | 735.1 | 318.6 |
| Ripple2PerS | -48.2 | -13.2 | -73.5 |
| Ripple2Feed | 0 | 0 | 0 |
| Cutoff, model / transistors | 0.4634 / 0.4626 MHz | 0.3884 / 0.3878 MHz | 0.5697 / 0.5688 MHz |
| Rejection at 200 kHz, model / transistors | 76.1 / 72.5 dB | 70.0 / 68.3 dB | 79.4 / 74.5 dB |
| Rejection at 2.8 MHz, model / transistors | 108.3 / 98.3 dB | 107.4 / 95.6 dB | 106.2 / 98.8 dB |

The model bench (`model/model_bench.py`, the command bench model of the arrevo configuration) takes these figures at each corner from its own simulations of the extracted section and bias block: Gm of each transconductor with its outputs held, each integrating node with its real loads (the balance MIMs and the drawn top level's wiring are stated in the bench), and the whole extracted macro's response. The table comes from `make model-sweep` at commit 8bc10d3. Its ripple path comes from ten .ac runs of the supply-to-differential transfer with the ripple row's mismatch seeds. The model's ripple path is an approximation and is optimistic on the extracted macro, by up to 5.0 dB at 200 kHz and 11.8 dB at 2.8 MHz. Its four terms cannot follow the fitted seed's transfer above the cutoff, where that seed falls off more slowly than the model. Use the transistor figures above for a margin.

## Limits of this release

Nothing in the specification is left unmet or unbuilt. The CMFB phase margin is taken without the top level's own wiring, because its bench must open the loop inside the macro. The model's ripple path is optimistic on the extracted macro, as the model section says. The macro is 0.345 mm2, over its 0.30 mm2 target. Power-down current meets the 20 nA stretch figure only at the ff process (62.0 nA at fs, 85 C). The sequencer's leakage comes from Liberty at 100 C, not from a simulation at 85 C.
