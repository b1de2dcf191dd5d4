# Longer runs of the model

Written by scripts/model_runs.py (`make longruns`) from the parameter files of `make longruns`.
Every figure here comes from the real-number model, whose block figures come from the
schematic with integrator 1 extracted, and whose noise is sized from .noise estimates.
The worst corner by SNDR at -6 dBFS is ff_hot, and the sweeps run there.

## Figures at each corner

| Corner | SNDR (dB) | SFDR, spurs without noise (dB) | DR (dB) |
|---|---|---|---|
| ff_hot | 63.4 | 95.5 | 69.2 |
| ss_cold | 65.3 | 82.4 | 71.1 |
| tt | 64.4 | 93.6 | 70.3 |

## SNDR against input level

| Level (dBFS) | SNDR (dB) |
|---|---|
| -80 | -11.4 |
| -75 | -6.2 |
| -70 | -1.1 |
| -65 | 4.1 |
| -60 | 9.2 |
| -55 | 14.2 |
| -50 | 19.3 |
| -45 | 24.3 |
| -40 | 29.4 |
| -35 | 34.4 |
| -30 | 39.4 |
| -25 | 44.4 |
| -20 | 49.4 |
| -15 | 54.4 |
| -10 | 59.4 |
| -5 | 64.4 |
| 0 | 47.8 |

## Largest stable input

A sine counts as stable while both integrator states stay within 2.0 FS and its SNDR
stays within 6 dB of the line that rises 1 dB a dB from the -6 dBFS figure.
Largest stable amplitude: 0.96 FS.

| Amplitude (FS) | SNDR (dB) | Largest state (FS) | Stable |
|---|---|---|---|
| 0.50 | 63.3 | 0.68 | yes |
| 0.51 | 63.4 | 0.69 | yes |
| 0.52 | 63.6 | 0.69 | yes |
| 0.53 | 63.8 | 0.70 | yes |
| 0.54 | 64.0 | 0.71 | yes |
| 0.55 | 64.2 | 0.70 | yes |
| 0.56 | 64.3 | 0.71 | yes |
| 0.57 | 64.4 | 0.72 | yes |
| 0.58 | 64.7 | 0.72 | yes |
| 0.59 | 64.8 | 0.73 | yes |
| 0.60 | 65.0 | 0.73 | yes |
| 0.61 | 65.0 | 0.74 | yes |
| 0.62 | 65.1 | 0.74 | yes |
| 0.63 | 65.4 | 0.75 | yes |
| 0.64 | 65.3 | 0.77 | yes |
| 0.65 | 65.6 | 0.77 | yes |
| 0.66 | 65.5 | 0.75 | yes |
| 0.67 | 65.8 | 0.78 | yes |
| 0.68 | 65.9 | 0.76 | yes |
| 0.69 | 66.0 | 0.75 | yes |
| 0.70 | 66.2 | 0.77 | yes |
| 0.71 | 66.4 | 0.77 | yes |
| 0.72 | 66.3 | 0.77 | yes |
| 0.73 | 66.4 | 0.78 | yes |
| 0.74 | 66.7 | 0.85 | yes |
| 0.75 | 66.7 | 0.76 | yes |
| 0.76 | 66.8 | 0.87 | yes |
| 0.77 | 66.9 | 0.76 | yes |
| 0.78 | 67.1 | 0.78 | yes |
| 0.79 | 67.3 | 0.78 | yes |
| 0.80 | 67.2 | 0.85 | yes |
| 0.81 | 67.3 | 0.82 | yes |
| 0.82 | 67.5 | 0.90 | yes |
| 0.83 | 67.5 | 0.97 | yes |
| 0.84 | 67.6 | 1.06 | yes |
| 0.85 | 67.6 | 0.96 | yes |
| 0.86 | 67.6 | 0.90 | yes |
| 0.87 | 67.8 | 0.96 | yes |
| 0.88 | 67.7 | 1.02 | yes |
| 0.89 | 67.9 | 1.03 | yes |
| 0.90 | 68.0 | 1.18 | yes |
| 0.91 | 67.9 | 1.14 | yes |
| 0.92 | 68.0 | 1.31 | yes |
| 0.93 | 68.1 | 1.26 | yes |
| 0.94 | 68.1 | 1.54 | yes |
| 0.95 | 68.1 | 1.81 | yes |
| 0.96 | 67.9 | 1.91 | yes |
| 0.97 | 67.9 | 2.19 | no |

A DC input counts as stable while both states stay within 2.0 FS and the density of
8192 cycles, less the first 256, matches it within 0.01 FS.
Largest stable DC input: 0.87 FS.

| DC input (FS) | Density | Largest state (FS) | Stable |
|---|---|---|---|
| 0.50 | 0.4985 | 0.75 | yes |
| 0.51 | 0.5083 | 0.75 | yes |
| 0.52 | 0.5184 | 0.76 | yes |
| 0.53 | 0.5282 | 0.76 | yes |
| 0.54 | 0.5383 | 0.77 | yes |
| 0.55 | 0.5481 | 0.77 | yes |
| 0.56 | 0.5582 | 0.78 | yes |
| 0.57 | 0.5680 | 0.78 | yes |
| 0.58 | 0.5779 | 0.79 | yes |
| 0.59 | 0.5880 | 0.79 | yes |
| 0.60 | 0.5978 | 0.80 | yes |
| 0.61 | 0.6079 | 0.80 | yes |
| 0.62 | 0.6177 | 0.81 | yes |
| 0.63 | 0.6275 | 0.81 | yes |
| 0.64 | 0.6376 | 0.82 | yes |
| 0.65 | 0.6477 | 0.84 | yes |
| 0.66 | 0.6575 | 0.86 | yes |
| 0.67 | 0.6676 | 0.88 | yes |
| 0.68 | 0.6774 | 0.90 | yes |
| 0.69 | 0.6875 | 0.93 | yes |
| 0.70 | 0.6973 | 0.95 | yes |
| 0.71 | 0.7074 | 0.98 | yes |
| 0.72 | 0.7172 | 1.01 | yes |
| 0.73 | 0.7273 | 1.04 | yes |
| 0.74 | 0.7371 | 1.08 | yes |
| 0.75 | 0.7470 | 1.11 | yes |
| 0.76 | 0.7568 | 1.16 | yes |
| 0.77 | 0.7669 | 1.20 | yes |
| 0.78 | 0.7767 | 1.25 | yes |
| 0.79 | 0.7868 | 1.30 | yes |
| 0.80 | 0.7966 | 1.36 | yes |
| 0.81 | 0.8067 | 1.42 | yes |
| 0.82 | 0.8163 | 1.49 | yes |
| 0.83 | 0.8264 | 1.57 | yes |
| 0.84 | 0.8364 | 1.65 | yes |
| 0.85 | 0.8465 | 1.75 | yes |
| 0.86 | 0.8561 | 1.86 | yes |
| 0.87 | 0.8662 | 1.98 | yes |
| 0.88 | 0.8760 | 2.13 | no |

## Recovery from an overload burst

A -6 dBFS sine runs, and input samples 4096 to 5119 are replaced
by a DC burst. Recovery is the count of cycles after the burst until both states stay for 256
cycles inside the range that the same sine gives without the burst over samples 1024 to 16383
(plus 5%). The last column is the largest state from then to the end of the run.

| Burst (FS) | Largest state in the burst (FS) | Recovery (cycles) | Largest state after it (FS) |
|---|---|---|---|
| 0.85 | 0.91 | 0 | 0.67 |
| 0.90 | 0.99 | 0 | 0.68 |
| 0.95 | 2.51 | 4 | 0.68 |

## Model at the crossings

From the output of `signoff sim corners/crossings.toml model` (build/longruns/crossings.log).

| Crossing | SNDR (dB) | SFDR (dB) | DR (dB) | Noise (uVrms) |
|---|---|---|---|---|
| ss_hot_lowv | 64.1 | 84.9 | 70.0 | 109.8 |
| ff_hot_lowv | 63.3 | 95.2 | 69.2 | 120.1 |
| ss_cold_lowrc | 64.7 | 94.9 | 70.8 | 100.6 |
| ff_hot_highrc | 63.8 | 84.6 | 69.8 | 113.0 |
