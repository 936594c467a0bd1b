# Model ripple sweep

The real-number model carries the supply ripple as currents into its two integrating nodes, a
conductive part and a capacitive part. At each corner the model bench takes the ten mismatch seeds
of the ripple row, picks the one whose supply-to-differential transfer is largest at 200 kHz, and
fits the model's ripple parameters to that seed's .ac transfer from 10 kHz to 10 MHz.

Here the model runs in Icarus with a 20 mVpp sine on vdd, three points per decade, and its
rejection is the supply amplitude over the differential output amplitude, both by correlation over
whole periods. The seeds' columns come from the same run's .ac transfers. The worst seed has the
lowest rejection at that frequency, which need not be the fitted one. The figure of the same
name plots these rows, with the seeds at every .ac point.

The model's ripple path has three independent degrees of freedom (node 1's capacitive feed and node
2's conductive feed give the same output), while the transistors' transfer also carries the
common-mode loops' dynamics. The fit therefore leaves an error of a few dB near the filter's corner,
and the bench prints it as ripple_fit_error_db.

## tt

Fitted seed 9, worst fit error 2.84 dB. Sawtooth check against the seed's transient: 73.7 dB (model) and 71.7 dB (transistors) at 200 kHz, 90.1 dB and 91.5 dB at 2.8 MHz.

| Frequency | Model | Fitted seed | Worst seed | Best seed |
|---|---|---|---|---|
| 10 kHz | 75.8 dB | 76.2 dB | 76.2 dB | 108.5 dB |
| 21.5 kHz | 75.7 dB | 76.1 dB | 76.1 dB | 108.1 dB |
| 46.4 kHz | 75.6 dB | 75.8 dB | 75.8 dB | 106.3 dB |
| 100 kHz | 74.9 dB | 74.5 dB | 74.5 dB | 100.4 dB |
| 216 kHz | 72.7 dB | 70.8 dB | 70.8 dB | 87.8 dB |
| 464 kHz | 72.5 dB | 69.7 dB | 69.7 dB | 86.9 dB |
| 1000 kHz | 80.0 dB | 78.4 dB | 78.4 dB | 91.5 dB |
| 2155 kHz | 86.9 dB | 88.7 dB | 85.8 dB | 96.8 dB |
| 4630 kHz | 92.7 dB | 93.7 dB | 91.0 dB | 101.3 dB |
| 10000 kHz | 96.5 dB | 96.0 dB | 96.0 dB | 117.5 dB |

## slow_cold

Fitted seed 9, worst fit error 1.99 dB. Sawtooth check against the seed's transient: 68.4 dB (model) and 67.3 dB (transistors) at 200 kHz, 86.5 dB and 87.8 dB at 2.8 MHz.

| Frequency | Model | Fitted seed | Worst seed | Best seed |
|---|---|---|---|---|
| 10 kHz | 69.5 dB | 69.7 dB | 69.7 dB | 103.6 dB |
| 21.5 kHz | 69.4 dB | 69.6 dB | 69.6 dB | 97.8 dB |
| 46.4 kHz | 69.2 dB | 69.4 dB | 69.4 dB | 91.3 dB |
| 100 kHz | 68.5 dB | 68.4 dB | 68.4 dB | 88.5 dB |
| 216 kHz | 66.3 dB | 65.4 dB | 65.4 dB | 80.7 dB |
| 464 kHz | 68.8 dB | 67.0 dB | 67.0 dB | 82.2 dB |
| 1000 kHz | 76.7 dB | 75.2 dB | 74.7 dB | 88.9 dB |
| 2155 kHz | 83.5 dB | 85.0 dB | 82.2 dB | 92.9 dB |
| 4630 kHz | 89.2 dB | 90.1 dB | 88.1 dB | 95.6 dB |
| 10000 kHz | 92.9 dB | 92.4 dB | 92.4 dB | 114.8 dB |

## fast_hot

Fitted seed 9, worst fit error 4.08 dB. Sawtooth check against the seed's transient: 77.1 dB (model) and 74.1 dB (transistors) at 200 kHz, 91.9 dB and 93.3 dB at 2.8 MHz.

| Frequency | Model | Fitted seed | Worst seed | Best seed |
|---|---|---|---|---|
| 10 kHz | 79.6 dB | 80.2 dB | 80.2 dB | 117.5 dB |
| 21.5 kHz | 79.5 dB | 80.2 dB | 80.2 dB | 117.6 dB |
| 46.4 kHz | 79.4 dB | 79.8 dB | 79.8 dB | 116.6 dB |
| 100 kHz | 78.9 dB | 78.3 dB | 78.3 dB | 107.1 dB |
| 216 kHz | 77.1 dB | 74.4 dB | 74.4 dB | 92.2 dB |
| 464 kHz | 74.9 dB | 70.9 dB | 70.9 dB | 91.6 dB |
| 1000 kHz | 81.4 dB | 79.4 dB | 79.4 dB | 92.3 dB |
| 2155 kHz | 88.6 dB | 90.4 dB | 88.0 dB | 99.4 dB |
| 4630 kHz | 94.6 dB | 95.5 dB | 92.8 dB | 105.2 dB |
| 10000 kHz | 98.6 dB | 98.0 dB | 97.8 dB | 110.9 dB |

## Run

Made by `make model-sweep` (model/model_sweep.py) with signoff/arrevo.toml, at commit 2750fce, on 2026-12-23.
Every corner ran.
