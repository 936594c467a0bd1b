# Output droop under a SAR ADC

The SAR ADC that reads outp and outn connects a 1 pF sampling capacitor to each output for the first half
of every sample period (track) and returns it to its own 0.9 V common mode for the second half, so every
sample takes charge from the filter. The sar testbench places that front end, built from kit transmission
gates and MIM capacitors, on the extracted macro. It takes the ac gain of a tone into a static 1 pF on
each output, then drives the tone at 200 mVpp differential and fits a sine to the capacitor voltage
held at the end of each track phase. Droop is the static gain less the sampled gain, so a positive droop
means the ADC sees a smaller tone. The tone is 400 kHz at bw = 0 and 800 kHz at bw = 1, near each
mode's cutoff.

| Sample rate | bw = 0 static gain | sampled gain | droop | bw = 1 static gain | sampled gain | droop |
|---|---|---|---|---|---|---|
| 2 MS/s | -1.42 dB | -1.40 dB | -0.02 dB | -1.50 dB | -1.49 dB | -0.01 dB |
| 4 MS/s | -1.42 dB | -1.40 dB | -0.02 dB | -1.50 dB | -1.48 dB | -0.01 dB |
| 8 MS/s | -1.42 dB | -1.40 dB | -0.02 dB | -1.50 dB | -1.48 dB | -0.02 dB |
| 16 MS/s | -1.42 dB | -1.40 dB | -0.01 dB | -1.50 dB | -1.48 dB | -0.02 dB |

The figures come from the extracted macro at the typical corner (commit 3b4490e-dirty, run on 2026-12-24).
The rows sar_droop and wide_sar_droop hold the droop to at most 0.2 dB at 16 MS/s.
