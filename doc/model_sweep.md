# Model ripple sweep

The real-number model carries the supply ripple as currents into its two integrating nodes, a
conductive part and a capacitive part, with one set of terms for each bw mode. At each corner and
mode the model bench takes the ten mismatch seeds of the ripple row and fits the ripple terms to
their envelope, the largest supply-to-differential transfer of any seed at each .ac frequency from
10 kHz to 10 MHz. The fit lies on or above the envelope at every point, so at each frequency the
model reads at most the worst seed's rejection. It reads less where the envelope takes a shape that
the model's three independent ripple coefficients cannot follow, since a different seed is the
worst in different parts of the band. A sawtooth's fall also passes the seeds' transfer above
10 MHz, which rises towards a peak near 40 MHz, so where the model's own sawtooth estimate would
read within 0.5 dB of the worst seed's at 200 kHz or 2.8 MHz, the bench raises the whole path
further. Each heading gives that raise.

Here the model runs in Icarus with a 20 mVpp sine on vdd, three points per decade, built with both
modes' parameters from the same corner. Its rejection is the supply amplitude over the differential
output amplitude, both by correlation over whole periods. The seeds' columns come from the bench's
.ac transfers, and the figure of the same name plots these rows with the seeds at every .ac point.

Each heading also gives the bench's sawtooth check. The transistors' figure is a 20 mVpp sawtooth
transient of the seed with the least rejection at that frequency, and the model's optimism is the
model's rejection of the same sawtooth less the transistors'. Rows model_ripple_optimism and
wide_model_ripple_optimism hold it at 1 dB or less.

## tt, bw = 0

The model's transfer lies 0.04 to 1.94 dB above the seeds' envelope up to 10 MHz, with a raise of 0.04 dB for the sawtooth.
Sawtooth at 200 kHz: seed 8 reads 68.7 dB and the model 67.6 dB (optimism -1.1 dB).
Sawtooth at 2800 kHz: seed 8 reads 69.3 dB and the model 68.8 dB (optimism -0.5 dB).

| Frequency | Model | Worst seed | Best seed |
|---|---|---|---|
| 10 kHz | 68.4 dB | 69.3 dB | 84.6 dB |
| 21.5 kHz | 68.4 dB | 69.2 dB | 84.3 dB |
| 46.4 kHz | 68.3 dB | 69.1 dB | 83.3 dB |
| 100 kHz | 68.1 dB | 68.7 dB | 80.6 dB |
| 216 kHz | 67.1 dB | 67.2 dB | 88.6 dB |
| 464 kHz | 66.3 dB | 67.8 dB | 84.2 dB |
| 1000 kHz | 68.2 dB | 68.4 dB | 95.1 dB |
| 2155 kHz | 68.7 dB | 70.2 dB | 101.6 dB |
| 4630 kHz | 68.8 dB | 70.7 dB | 92.3 dB |
| 10000 kHz | 68.8 dB | 70.6 dB | 90.5 dB |

## tt, bw = 1

The model's transfer lies 0.00 to 2.33 dB above the seeds' envelope up to 10 MHz, with a raise of 0.00 dB for the sawtooth.
Sawtooth at 200 kHz: seed 1 reads 66.8 dB and the model 66.0 dB (optimism -0.8 dB).
Sawtooth at 2800 kHz: seed 8 reads 69.5 dB and the model 68.2 dB (optimism -1.3 dB).

| Frequency | Model | Worst seed | Best seed |
|---|---|---|---|
| 10 kHz | 67.2 dB | 69.3 dB | 84.6 dB |
| 21.5 kHz | 67.2 dB | 69.3 dB | 84.4 dB |
| 46.4 kHz | 67.2 dB | 69.2 dB | 83.4 dB |
| 100 kHz | 67.1 dB | 68.9 dB | 81.0 dB |
| 216 kHz | 66.8 dB | 67.9 dB | 80.3 dB |
| 464 kHz | 65.6 dB | 65.6 dB | 77.3 dB |
| 1000 kHz | 65.2 dB | 66.1 dB | 89.5 dB |
| 2155 kHz | 67.4 dB | 68.5 dB | 87.8 dB |
| 4630 kHz | 68.0 dB | 70.4 dB | 97.4 dB |
| 10000 kHz | 68.2 dB | 70.5 dB | 93.9 dB |

## slow_cold, bw = 0

The model's transfer lies 0.00 to 2.19 dB above the seeds' envelope up to 10 MHz, with a raise of 0.00 dB for the sawtooth.
Sawtooth at 200 kHz: seed 1 reads 64.6 dB and the model 63.7 dB (optimism -0.9 dB).
Sawtooth at 2800 kHz: seed 8 reads 66.4 dB and the model 65.3 dB (optimism -1.1 dB).

| Frequency | Model | Worst seed | Best seed |
|---|---|---|---|
| 10 kHz | 63.5 dB | 63.7 dB | 82.7 dB |
| 21.5 kHz | 63.4 dB | 63.7 dB | 82.8 dB |
| 46.4 kHz | 63.4 dB | 63.6 dB | 83.2 dB |
| 100 kHz | 63.1 dB | 63.2 dB | 85.3 dB |
| 216 kHz | 62.3 dB | 62.5 dB | 79.1 dB |
| 464 kHz | 63.4 dB | 64.6 dB | 79.5 dB |
| 1000 kHz | 65.0 dB | 65.2 dB | 95.8 dB |
| 2155 kHz | 65.2 dB | 67.1 dB | 97.8 dB |
| 4630 kHz | 65.3 dB | 67.5 dB | 94.5 dB |
| 10000 kHz | 65.3 dB | 67.5 dB | 94.8 dB |

## slow_cold, bw = 1

The model's transfer lies 0.10 to 2.76 dB above the seeds' envelope up to 10 MHz, with a raise of 0.10 dB for the sawtooth.
Sawtooth at 200 kHz: seed 1 reads 62.1 dB and the model 61.6 dB (optimism -0.5 dB).
Sawtooth at 2800 kHz: seed 8 reads 66.5 dB and the model 64.5 dB (optimism -2.0 dB).

| Frequency | Model | Worst seed | Best seed |
|---|---|---|---|
| 10 kHz | 62.4 dB | 63.7 dB | 82.7 dB |
| 21.5 kHz | 62.4 dB | 63.7 dB | 82.7 dB |
| 46.4 kHz | 62.4 dB | 63.6 dB | 82.5 dB |
| 100 kHz | 62.3 dB | 63.4 dB | 81.6 dB |
| 216 kHz | 61.9 dB | 62.5 dB | 77.9 dB |
| 464 kHz | 60.7 dB | 61.0 dB | 73.5 dB |
| 1000 kHz | 61.9 dB | 62.7 dB | 86.9 dB |
| 2155 kHz | 63.9 dB | 65.3 dB | 86.1 dB |
| 4630 kHz | 64.4 dB | 67.1 dB | 95.8 dB |
| 10000 kHz | 64.5 dB | 66.9 dB | 100.9 dB |

## fast_hot, bw = 0

The model's transfer lies 0.44 to 2.01 dB above the seeds' envelope up to 10 MHz, with a raise of 0.44 dB for the sawtooth.
Sawtooth at 200 kHz: seed 8 reads 70.8 dB and the model 69.5 dB (optimism -1.3 dB).
Sawtooth at 2800 kHz: seed 8 reads 71.2 dB and the model 70.4 dB (optimism -0.7 dB).

| Frequency | Model | Worst seed | Best seed |
|---|---|---|---|
| 10 kHz | 70.4 dB | 72.3 dB | 90.4 dB |
| 21.5 kHz | 70.3 dB | 72.3 dB | 89.9 dB |
| 46.4 kHz | 70.3 dB | 72.2 dB | 88.1 dB |
| 100 kHz | 70.2 dB | 71.7 dB | 84.0 dB |
| 216 kHz | 69.6 dB | 70.3 dB | 85.4 dB |
| 464 kHz | 68.2 dB | 70.2 dB | 85.7 dB |
| 1000 kHz | 69.6 dB | 70.2 dB | 95.5 dB |
| 2155 kHz | 70.3 dB | 72.0 dB | 108.5 dB |
| 4630 kHz | 70.4 dB | 72.5 dB | 94.3 dB |
| 10000 kHz | 70.4 dB | 72.2 dB | 91.5 dB |

## fast_hot, bw = 1

The model's transfer lies 0.12 to 2.27 dB above the seeds' envelope up to 10 MHz, with a raise of 0.12 dB for the sawtooth.
Sawtooth at 200 kHz: seed 1 reads 69.6 dB and the model 68.6 dB (optimism -1.0 dB).
Sawtooth at 2800 kHz: seed 8 reads 70.9 dB and the model 70.4 dB (optimism -0.5 dB).

| Frequency | Model | Worst seed | Best seed |
|---|---|---|---|
| 10 kHz | 70.1 dB | 72.3 dB | 90.4 dB |
| 21.5 kHz | 70.0 dB | 72.3 dB | 89.9 dB |
| 46.4 kHz | 70.0 dB | 72.2 dB | 88.2 dB |
| 100 kHz | 70.0 dB | 72.0 dB | 84.3 dB |
| 216 kHz | 69.8 dB | 71.0 dB | 81.3 dB |
| 464 kHz | 68.9 dB | 69.1 dB | 82.1 dB |
| 1000 kHz | 67.4 dB | 69.0 dB | 87.7 dB |
| 2155 kHz | 69.4 dB | 70.3 dB | 90.2 dB |
| 4630 kHz | 70.2 dB | 72.2 dB | 100.5 dB |
| 10000 kHz | 70.4 dB | 72.2 dB | 96.1 dB |

## Run

Made by `make model-sweep` (model/model_sweep.py) with signoff/arrevo.toml at bw = 0 and signoff/wide.toml at bw = 1, at commit 26cf8a2 with local changes, on 2026-12-24.
Every corner ran in both modes.
