# Output droop under a SAR ADC

The SAR ADC that reads outp and outn connects a 1 pF sampling capacitor to each output for the first half
of every sample period (track) and returns it to its own 0.9 V common mode for the second half, so every
sample takes charge from the filter. The sar testbench places that front end, built from kit transmission
gates and MIM capacitors, on the extracted macro. It takes the ac gain at 400 kHz into a static 1 pF on
each output, then drives a 400 kHz tone of 200 mVpp differential and fits a sine to the capacitor voltage
held at the end of each track phase. Droop is the static gain less the sampled gain, so a positive droop
means the ADC sees a smaller tone.

| Sample rate | Static gain | Sampled gain | Droop |
|---|---|---|---|
| 2 MS/s | -1.35 dB | -1.33 dB | -0.02 dB |
| 4 MS/s | -1.35 dB | -1.33 dB | -0.02 dB |
| 8 MS/s | -1.35 dB | -1.33 dB | -0.02 dB |
| 16 MS/s | -1.35 dB | -1.33 dB | -0.01 dB |

The figures come from the extracted macro at the typical corner (commit f57c9b4-dirty, run on 2026-12-23).
The row sar_droop holds the droop to at most 0.2 dB at 16 MS/s.
