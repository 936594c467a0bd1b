# Arrevo design notes

Each entry is a failure met while building Arrevo, with its cause and the fix.

## Testbenches

**A deck with both dot analyses and a control block ran twice.** In batch mode ngspice ran the control block and then the dot analyses again, and the second run's parameter measures failed. Every testbench now runs its analyses and measures from the control block only.

**Measures on `v(outp,outn)` failed in the control block.** That form is only known to dot commands. The testbenches build the differential signal with `let` first and measure the vector.

**The supply sawtooth was a step.** `pulse()` with a zero pulse width and rise plus fall equal to the period held the top through the fall time and dropped 20 mV at the period boundary. The fall is now `0.02/ripple_hz - 1p` with a 1 ps pulse width, which gives the intended 2% linear reset.

## Sequencer

**Icarus flagged known outputs as unknown.** `$isunknown` on a concatenation returned 1 for known bits in Icarus 13. The testbench uses the reduction-XOR test `(^{...}) === 1'bx` instead.

**bias_en never rose in the first co-simulation.** d_cosim maps the first port of a bracket to the vector's MSB, and the ports were listed clock first. They are now listed in the wrapper's concatenation order, wake first.

## Bias block

**Output currents rang in the scratch testbench.** With trapezoidal integration the currents through the series ammeters alternated by about 0.5 uA between samples. The scratch testbench was switched to Gear integration.

**Ripple reached 2.3% of the output current at 2.8 MHz.** Displacement current through the output drains flowed during the sawtooth's 7 ns reset. The PMOS top devices were shortened to 20/1, which halves their drain area on the nwell, and both gate-line decaps were enlarged to 20 x 20 um. In the bias block's own scratch testbench (schematic) that brought it to 1.6% raw and 0.4% after a decoupled load diode, at the cost of about 0.2 us of start-up.

## Integrator section

**The first operating point failed with a singular matrix.** The section's ibn and ibp ports were not joined to its bias diodes, so the bias currents drove open nodes. The ports are now the NMOS and PMOS gate lines themselves.

**The common mode latched, with section 1's outputs at 0.12 V and section 2's at 1.64 V.** The CMFB amplifier's reference-side drains sat on a node that reached nothing. They now drive the cmfb line.

**The output common mode was 9 to 24 mV off at slow_cold.** Mirrors of unequal width picked up the kit's width-dependent threshold term at the ss and ff corners, and a CMFB that drives only a quarter of each load has just 55 to 65 uS of loop gain per node to correct it. Every mirror is now built from identical 1 uA unit devices, and the bias diodes carry replicas of the pair and cascode, so the error fell under 0.7 mV at all three corners in operating-point runs of two sections with ideal bias currents.

**The precharge inverter leaked 57 nA at fast_hot in sleep.** Its pfet, off with the full rail across it, leaked at L = 0.15 um. Both inverter devices now have L = 1 um.

## Noise testbench

**The largest noise contributors were not visible.** ngspice keeps per-device noise only when the noise command is given a summary count, and it names resistor parts with `_` and transistor parts with `.`. The testbench now asks for the summary and writes the integrated parts to a file, and `tools/noise_parts.py` groups them by device and prints the five largest groups.
