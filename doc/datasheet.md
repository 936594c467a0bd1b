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

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, converter ripple allowed |
| vss | supply | ground |
| inp, inn | input | differential input at common mode vcm, characterised with a 5 kOhm source per side |
| outp, outn | output | differential output into an ADC sampling capacitance of 1 pF per side |
| vcm | input | common-mode reference, 0.9 V, characterised with a 1 kOhm source |
| iref | input | 5 uA reference current into the pin. The pin opens in power-down. |
| en | input | 1 enables the bias, 0 is power-down |
| pre | input | 1 holds every integrator node at vcm |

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

Every figure below is the worst over the sign-off corners, which are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and MIMs high) and fast_hot (ff, 1.98 V, 85 C, resistors and MIMs low), with the rows marked "-40, 27 and 85 C" run at all three temperatures at each corner. The filter's rows come from `signoff run signoff/arrevo.toml` at commit ed646ac (signoff 1.6c, 2026-12-23, SIGNOFF PASS). Both integrator sections are simulated from the extracted layout of the drawn section (capacitance only), while the bias block, the top level's balance MIMs and wire estimates, and the benches' kit inverters stay schematic. Rows with mismatch use 10 (ripple) and 5 (SFDR) fixed-seed samples at each corner and ripple frequency. Ripple is a 20 mVpp sawtooth on vdd, at 200 kHz and at 2.8 MHz.

| Parameter | Limit | Worst | Where | Source |
|---|---|---|---|---|
| -3 dB cutoff, untrimmed, at -40, 27 and 85 C | 0.35 to 0.65 MHz | 0.3617 MHz (0.6150 MHz at the fast end) | slow_cold, 85 C (fast_hot, -40 C) | extracted sections |
| Ripple rejection, supply to differential output | at least 40 dB (stretch 50 dB) | 67.3 dB | slow_cold, 200 kHz, sample 9 | extracted sections |
| SFDR, 50 kHz at 200 mVpp differential, with ripple | at least 40 dB | 65.8 dB | slow_cold, 200 kHz, sample 2 | extracted sections |
| Output noise, 10 kHz to 1 MHz, differential | at most 200 uVrms | 154.7 uVrms | fast_hot | extracted sections, .noise estimate |
| Enable to ready, at -40, 27 and 85 C | at most 10 us | 7.75 us | every corner | extracted sections, sequencer in d_cosim |
| Output common mode at ready, against vcm | at most 10 mV | 2.64 mV | fast_hot, -40 C | extracted sections |
| Differential output at ready, against its final value | at most 2 mV | 0.25 mV | slow_cold, -40 C | extracted sections |
| Power-down current (vdd pin) | at most 100 nA (stretch 20 nA) | 18.7 nA | fast_hot | extracted sections |
| Active current | at most 450 uA | 173 uA | tt | extracted sections |
| 50 kHz over 2 MHz at the output, whole filter woken by its sequencer | at least 18 dB | 29.0 dB at tt, 25.4 dB worst | fast_hot | extracted sections, sequencer in d_cosim |
| CMFB phase margin, weaker loop | at least 45 deg | 72.7 deg | fast_hot | extracted sections |
| Model cutoff against the transistors' | at most 5% | 0.17% | slow_cold | model against extracted sections |
| Sequencer bench around the model, failed checks | 0 | 0 | | RTL in Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | RTL in Icarus |
| Sequencer setup slack, slow and fast corners, 5% derate | at least 0 ns | 6.40 ns | slow | routed sequencer, stock OpenROAD flow |
| Sequencer hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.144 ns | fast | routed sequencer, stock OpenROAD flow |
| Sequencer routing and antenna violations | 0 | 0 | | routed sequencer, stock OpenROAD flow |

Every row is met, both stretch figures included. Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. Signoff labels the filter's rows "met on the schematic" because the bias block and the top level have no layout.

The same figures were also taken at the crossings of the specification's ranges (ss at 1.62 V and 85 C with resistors and MIMs high, ff at 1.62 V and 85 C and at 1.62 V and -40 C with them low, fs at 1.62 V and 85 C, ff at 1.98 V and -40 C with them high) by `signoff run signoff/crossings.toml` at commit bd3facc, with every block schematic. The least drain-source margin over the saturated devices of both sections is 62.3 mV (fs, 1.62 V, 85 C), SFDR with ripple is 65.9 dB at worst, and the wake figures stay within 7.75 us, 3.6 mV of common-mode error and 0.29 mV of differential error.

### Power

| Figure | Value | Conditions | Source |
|---|---|---|---|
| Active current | 173 uA | tt, 1.8 V, 27 C | extracted sections |
| Power-down current of the filter | 18.7 nA | ff, 1.98 V, 85 C | extracted sections |
| Sequencer leakage, asleep | 729 nW, 374 nA at 1.95 V | ff_100C_1v95 Liberty, 100 C | routed sequencer (`flow/run.sh` at commit ed646ac) |

The sequencer's leakage is drawn from the chip's logic supply, not from the filter's vdd pin, so it is not part of the power-down row. It is stated at 100 C because that is the hottest fast library of the kit. The hold library, ff_n40C_1v95, gives 0.47 nW on the same netlist and must not be used for leakage.

## Curves

The magnitude response at the three corners, each at -40, 27 and 85 C. The grey band is the specification's cutoff window.

![Magnitude response](magnitude.png)

Ripple rejection from 10 kHz to 10 MHz. The lines are the model, fitted at each corner to the mismatch seed with the largest supply transfer at 200 kHz, and the shaded bands are the ten seeds' .ac transfers. The squares are that seed's transistor transient with a 20 mVpp sawtooth at 200 kHz and 2.8 MHz. The model reads 1 to 3 dB more rejection than the transistors at 200 kHz and about 1.4 dB less at 2.8 MHz (see the model section below). The table behind it is in [the model's ripple sweep](model_sweep.md).

![Ripple rejection](model_ripple_sweep.png)

The output spectrum of the SFDR run with 200 kHz ripple, at the worst corner and sample. The largest spur is the third harmonic at 150 kHz. The ripple at 200 kHz shares its bin with the tone's fourth harmonic, and together they sit about 92 dB below the tone.

![SFDR spectrum](sfdr_spectrum.png)

The wake-up transient at slow_cold and 85 C with a static 100 mV differential input. The outputs start away from vcm at time zero because the co-simulated sequencer's outputs read low in the operating point. While precharge is held, the bias start-up moves the output common mode by up to about 100 mV, and precharge pulls it back before release.

![Wake-up](wake.png)

The drawn integrator section, 314 x 408 um, from build/gds/arrevo_section.gds.

![Section layout](section_layout.png)

Each plot names its run in its footer. `make datasheet-plots` reruns the ac, wake and sfdr benches with `signoff sim` and redraws the magnitude, wake and spectrum plots with `tools/datasheet_plots.py`, together with the layout, which `layout/plot_section.py` renders from the GDS. `make model-sweep` redraws the ripple plot.

## Model

`model/arrevo_filter_model.sv` is a real-number SystemVerilog model for the chip's simulations. It runs in Icarus (`iverilog -g2012`) and has the filter's pins as real ports, with en and pre as logic. It advances the two integrators in fixed steps of 2 ns, which is 50 steps per period at 10 MHz:

    dv1/dt = w1 (g (inp - inn) - v2) + r1(vdd)
    dv2/dt = w2 (v1 - v2) + r2(vdd)
    outp, outn = vcm +/- v2/2,  w1 = 2 pi f0 Q,  w2 = 2 pi f0 / Q

Here r1 and r2 are currents into the integrating nodes driven by the supply's deviation from its 200 us running mean, each with a conductive and a capacitive part. While pre is high both nodes are held at zero, so the outputs sit at vcm. The bias starts with a time constant of 400 ns after en rises, and idd is the active current while en is high and the leakage while it is low.

Its defaults are the model bench's figures at tt and 27 C. At the other corners pass the parameters from the same bench.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| F0Hz | 378.9 kHz | 319.3 kHz | 464.0 kHz |
| Q | 0.921 | 0.912 | 0.928 |
| PassbandGain | 0.974 | 0.972 | 0.975 |
| Ripple1PerS | 358.0 | 617.1 | 285.6 |
| Ripple2PerS | 590.8 | 879.2 | 486.5 |
| Ripple2Feed | 1.1e-5 | 2.0e-5 | 1.0e-5 |
| Cutoff, model / transistors | 0.4630 / 0.4623 MHz | 0.3879 / 0.3872 MHz | 0.5695 / 0.5687 MHz |
| Rejection at 200 kHz, model / transistors | 73.7 / 71.7 dB | 68.4 / 67.3 dB | 77.1 / 74.1 dB |
| Rejection at 2.8 MHz, model / transistors | 90.1 / 91.5 dB | 86.5 / 87.8 dB | 91.9 / 93.3 dB |

The model bench (`model/model_bench.py`, the command bench model of the arrevo configuration) takes these figures at each corner from its own simulations of the extracted section and the bias block: Gm of each transconductor with its outputs held, each integrating node with its real loads, and the whole filter's response. Its ripple path comes from ten .ac runs of the supply-to-differential transfer with the ripple row's mismatch seeds. The model's ripple path is an approximation, within 1 to 3 dB of the worst seed at the two ripple frequencies, and it is slightly optimistic at 200 kHz. Use the transistor figures above for a margin.

## Limits of this release

Nothing in the specification is left unmet or unbuilt. The bias block, the top level and the sequencer's buffers have no layout yet, so every filter figure mixes the extracted sections with those schematics. The sequencer's leakage comes from Liberty at 100 C, not from a simulation at 85 C.
