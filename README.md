# Arrevo

Arrevo is a hard macro for the receive baseband of a Bluetooth Low Energy radio on SKY130. It is a second-order, fully differential gm-C lowpass with its -3 dB point near 0.5 MHz. It runs straight from the rail of a PFM boost converter, with no LDO in between, and rejects the converter's ripple itself. Every signal path is differential and each integrator node has its own common-mode feedback, so the ripple reaches the signal only as common mode. Matched devices then keep that common mode from turning differential.

The filter is two identical integrator sections. Each section is a pair of equal transconductors (res_high_po-degenerated NMOS pairs with cascoded pfet_01v8_lvt loads) summing into one 10 pF cap_mim_m3_1 pair, with its own differential-difference CMFB amplifier and precharge switches. A bias block mirrors the 5 uA reference into both sections and opens the reference path in power-down. A SystemVerilog sequencer on the 8 MHz chip clock wakes the filter.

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

With equal Gm on all four transconductors and node capacitance C, the response is w0^2/(s^2 + s w0/Q + w0^2) with w0 = 2 Gm/C and Q = 1, so the -3 dB point sits at 1.272 f0 with about 1 dB of peaking. The loaded filter is centred near 0.468 MHz (0.465 MHz in the ac testbench at tt), the geometric middle of the specification's window, because the kit's resistor and MIM corners and their temperature coefficients move the cutoff by nearly the whole window.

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

The figures below come from `signoff run signoff/arrevo.toml` (signoff 1.6c) on the first-cut netlists, run on 2026-12-22. Every filter figure is from the schematic, with estimated wire loads and junction areas, because the integrator section is not drawn yet. Mismatch rows use 10 (ripple) and 5 (SFDR) fixed-seed samples at each corner and ripple frequency. Rows that are not measured are listed in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff, untrimmed, at -40, 27 and 85 C | at least 0.35, at most 0.65 | 0.3626 | MHz | slow_cold temp=85 | 0.3626 | 0.62111 | met on the schematic |
| 20 mVpp supply sawtooth to differential output ripple, mismatch samples | at least 40 | 69.274 | dB | slow_cold ripple_hz=200000.0 sample 10 | 69.274 | 117.84 | met on the schematic |
| ripple rejection, stretch figure | at least 50 | 69.274 | dB | slow_cold ripple_hz=200000.0 sample 10 | 69.274 | 117.84 | met on the schematic (stretch) |
| SFDR of a 50 kHz, 200 mVpp differential tone with the supply ripple present, mismatch samples | at least 40 | 61.428 | dB | slow_cold ripple_hz=2800000.0 sample 2 | 61.428 | 86.961 | met on the schematic |
| differential output noise, 10 kHz to 1 MHz, .noise estimate | at most 200 | 156.68 | uV | fast_hot | 143.43 | 156.68 | met on the schematic |
| enable to ready | at most 10 | 7.2524 | us | tt | 7.2521 | 7.2524 | met on the schematic |
| output common mode against its reference at ready, magnitude | at most 10 | 2.4172 | mV | slow_cold | 1.3095 | 2.4172 | met on the schematic |
| differential output at ready against its final value, magnitude | at most 2 | 1.5647 | mV | slow_cold | 0.08556 | 1.5647 | met on the schematic |
| supply current in power-down | at most 100 | 16.662 | nA | fast_hot | 16.662 | 16.662 | met on the schematic |
| supply current in power-down, stretch figure | at most 20 | 16.662 | nA | fast_hot | 16.662 | 16.662 | met on the schematic (stretch) |
| supply current when active | at most 450 | 158.81 | uA | tt | 158.81 | 158.81 | met on the schematic |
| 50 kHz tone over 2 MHz tone at the output, typical corner | at least 18 | 29.095 | dB | tt | 29.095 | 29.095 | met on the schematic |
| 50 kHz tone over 2 MHz tone at the output | at least 18 | 25.391 | dB | fast_hot | 25.391 | 32.246 | met on the schematic |
| phase margin of the weaker common-mode feedback loop | at least 45 | 74.185 | deg | fast_hot | 74.185 | 78.647 | met on the schematic |
| model cutoff against the transistors' cutoff, magnitude | at most 5 |  | % |  |  |  | not measured |
| self-checking sequencer bench around the filter model, failed checks | at most 0 |  |  |  |  |  | not measured |
| outputs that are unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing and antenna violations after the stock flow | at most 0 |  |  |  |  |  | not measured |

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with NumPy and pytest, GNU make and the SKY130 PDK under `$PDK_ROOT`. Sign-off uses `signoff`, the machine's tested sign-off command (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`.

## Use

Two commands do all the set-up and work:

```
make function    # builds the sequencer and runs the whole filter, woken by it, at the typical corner
make test        # measurement-script tests (pytest) and the sequencer's Icarus testbench
```

`make signoff` runs `signoff run signoff/arrevo.toml`, every row at every corner, as CI does.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | transistor netlists, one block a file |
| benches/ | ngspice testbenches, one for each row of the specification |
| rtl/, tb/ | wake-up sequencer, its d_cosim wrapper and its Icarus testbench |
| tools/, tests/ | measurement scripts and their tests |
| signoff/ | sign-off configuration, the locked limits and corners, and the pending list |
| doc/ | design review and design notes |
