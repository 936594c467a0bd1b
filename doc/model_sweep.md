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
common-mode loops' dynamics. The fit therefore misses the transfer near and above the filter's
corner, by the worst fit error that each corner's heading gives (the bench's ripple_fit_error_db).
Where the model reads more rejection than the transistors, it is optimistic, and the transistors'
figures are the ones to design with.

## tt

Fitted seed 8, worst fit error 11.29 dB. Sawtooth check against the seed's transient: 76.1 dB (model) and 72.5 dB (transistors) at 200 kHz, 108.3 dB and 98.3 dB at 2.8 MHz.

| Frequency | Model | Fitted seed | Worst seed | Best seed |
|---|---|---|---|---|
| 10 kHz | 74.6 dB | 76.6 dB | 75.9 dB | 104.6 dB |
| 21.5 kHz | 74.6 dB | 76.4 dB | 75.9 dB | 99.9 dB |
| 46.4 kHz | 74.6 dB | 76.0 dB | 75.6 dB | 93.8 dB |
| 100 kHz | 74.4 dB | 74.4 dB | 74.4 dB | 91.6 dB |
| 216 kHz | 73.9 dB | 70.6 dB | 70.6 dB | 89.7 dB |
| 464 kHz | 77.8 dB | 71.5 dB | 69.5 dB | 81.8 dB |
| 1000 kHz | 91.8 dB | 83.7 dB | 75.4 dB | 97.4 dB |
| 2155 kHz | 107.6 dB | 97.1 dB | 80.6 dB | 98.9 dB |
| 4630 kHz | 111.3 dB | 101.7 dB | 85.9 dB | 105.0 dB |
| 10000 kHz | 109.8 dB | 98.3 dB | 91.9 dB | 109.6 dB |

## slow_cold

Fitted seed 8, worst fit error 12.34 dB. Sawtooth check against the seed's transient: 70.0 dB (model) and 68.3 dB (transistors) at 200 kHz, 107.4 dB and 95.6 dB at 2.8 MHz.

| Frequency | Model | Fitted seed | Worst seed | Best seed |
|---|---|---|---|---|
| 10 kHz | 68.0 dB | 69.6 dB | 69.6 dB | 94.6 dB |
| 21.5 kHz | 67.9 dB | 69.6 dB | 69.6 dB | 91.5 dB |
| 46.4 kHz | 67.9 dB | 69.3 dB | 69.3 dB | 86.9 dB |
| 100 kHz | 67.6 dB | 68.3 dB | 68.3 dB | 86.2 dB |
| 216 kHz | 67.2 dB | 65.7 dB | 65.7 dB | 88.1 dB |
| 464 kHz | 73.9 dB | 70.1 dB | 66.6 dB | 78.5 dB |
| 1000 kHz | 88.4 dB | 82.9 dB | 72.3 dB | 99.6 dB |
| 2155 kHz | 107.3 dB | 96.6 dB | 77.7 dB | 96.7 dB |
| 4630 kHz | 111.2 dB | 99.7 dB | 83.0 dB | 99.7 dB |
| 10000 kHz | 107.5 dB | 95.1 dB | 89.0 dB | 108.3 dB |

## fast_hot

Fitted seed 8, worst fit error 9.36 dB. Sawtooth check against the seed's transient: 79.4 dB (model) and 74.5 dB (transistors) at 200 kHz, 106.2 dB and 98.8 dB at 2.8 MHz.

| Frequency | Model | Fitted seed | Worst seed | Best seed |
|---|---|---|---|---|
| 10 kHz | 78.6 dB | 80.6 dB | 79.9 dB | 112.0 dB |
| 21.5 kHz | 78.6 dB | 80.5 dB | 79.9 dB | 105.4 dB |
| 46.4 kHz | 78.5 dB | 79.9 dB | 79.6 dB | 98.9 dB |
| 100 kHz | 78.4 dB | 77.9 dB | 77.9 dB | 94.9 dB |
| 216 kHz | 78.0 dB | 73.7 dB | 73.7 dB | 93.0 dB |
| 464 kHz | 79.3 dB | 71.7 dB | 71.7 dB | 85.6 dB |
| 1000 kHz | 91.4 dB | 83.0 dB | 77.2 dB | 95.9 dB |
| 2155 kHz | 104.7 dB | 96.3 dB | 82.5 dB | 98.3 dB |
| 4630 kHz | 109.8 dB | 103.0 dB | 87.9 dB | 111.1 dB |
| 10000 kHz | 109.8 dB | 100.3 dB | 93.8 dB | 109.7 dB |

## Run

Made by `make model-sweep` (model/model_sweep.py) with signoff/arrevo.toml, at commit 8bc10d3, on 2026-12-23.
Every corner ran.
