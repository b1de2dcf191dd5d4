# Longer runs of the model

Written by scripts/model_runs.py (`make longruns`) from the parameter files of `signoff sim signoff/nestle_sigma.toml model agreement --corner tt,ss_cold,ff_hot`.
Every figure here comes from the real-number model, whose block figures come from the
schematic with integrator 1 extracted, and whose noise is sized from .noise estimates.
The worst corner by SNDR at -6 dBFS is ff_hot, and the sweeps run there.

## Figures at each corner

| Corner | SNDR (dB) | SFDR, spurs without noise (dB) | DR (dB) |
|---|---|---|---|
| ff_hot | 63.3 | 89.2 | 69.2 |
| ss_cold | 65.3 | 81.7 | 71.2 |
| tt | 64.4 | 94.8 | 70.3 |

## SNDR against input level

| Level (dBFS) | SNDR (dB) |
|---|---|
| -80 | -11.5 |
| -75 | -6.2 |
| -70 | -1.0 |
| -65 | 4.1 |
| -60 | 9.2 |
| -55 | 14.2 |
| -50 | 19.4 |
| -45 | 24.3 |
| -40 | 29.3 |
| -35 | 34.3 |
| -30 | 39.4 |
| -25 | 44.4 |
| -20 | 49.3 |
| -15 | 54.4 |
| -10 | 59.4 |
| -5 | 64.3 |
| 0 | 50.6 |

## Largest stable input

A sine counts as stable while both integrator states stay within 2.0 FS and its SNDR
stays within 6 dB of the line that rises 1 dB a dB from the -6 dBFS figure.
Largest stable amplitude: 0.96 FS.

| Amplitude (FS) | SNDR (dB) | Largest state (FS) | Stable |
|---|---|---|---|
| 0.50 | 63.3 | 0.68 | yes |
| 0.51 | 63.4 | 0.68 | yes |
| 0.52 | 63.6 | 0.69 | yes |
| 0.53 | 63.9 | 0.69 | yes |
| 0.54 | 63.9 | 0.70 | yes |
| 0.55 | 64.1 | 0.70 | yes |
| 0.56 | 64.2 | 0.72 | yes |
| 0.57 | 64.4 | 0.72 | yes |
| 0.58 | 64.5 | 0.72 | yes |
| 0.59 | 64.7 | 0.72 | yes |
| 0.60 | 64.9 | 0.73 | yes |
| 0.61 | 64.8 | 0.75 | yes |
| 0.62 | 65.1 | 0.75 | yes |
| 0.63 | 65.3 | 0.76 | yes |
| 0.64 | 65.3 | 0.76 | yes |
| 0.65 | 65.5 | 0.75 | yes |
| 0.66 | 65.6 | 0.74 | yes |
| 0.67 | 65.8 | 0.77 | yes |
| 0.68 | 65.8 | 0.76 | yes |
| 0.69 | 66.0 | 0.77 | yes |
| 0.70 | 66.1 | 0.77 | yes |
| 0.71 | 66.2 | 0.81 | yes |
| 0.72 | 66.3 | 0.81 | yes |
| 0.73 | 66.5 | 0.78 | yes |
| 0.74 | 66.4 | 0.93 | yes |
| 0.75 | 66.7 | 0.79 | yes |
| 0.76 | 66.8 | 0.80 | yes |
| 0.77 | 66.8 | 0.88 | yes |
| 0.78 | 67.0 | 0.81 | yes |
| 0.79 | 67.1 | 0.81 | yes |
| 0.80 | 67.2 | 0.92 | yes |
| 0.81 | 67.2 | 0.95 | yes |
| 0.82 | 67.4 | 0.92 | yes |
| 0.83 | 67.3 | 0.96 | yes |
| 0.84 | 67.5 | 1.07 | yes |
| 0.85 | 67.7 | 0.83 | yes |
| 0.86 | 67.6 | 0.94 | yes |
| 0.87 | 67.7 | 1.17 | yes |
| 0.88 | 67.8 | 1.09 | yes |
| 0.89 | 67.8 | 1.09 | yes |
| 0.90 | 68.0 | 1.18 | yes |
| 0.91 | 67.9 | 1.09 | yes |
| 0.92 | 68.1 | 1.21 | yes |
| 0.93 | 68.1 | 1.44 | yes |
| 0.94 | 68.1 | 1.54 | yes |
| 0.95 | 68.2 | 1.55 | yes |
| 0.96 | 68.1 | 1.87 | yes |
| 0.97 | 67.9 | 2.25 | no |

A DC input counts as stable while both states stay within 2.0 FS and the density of
8192 cycles, less the first 256, matches it within 0.01 FS.
Largest stable DC input: 0.87 FS.

| DC input (FS) | Density | Largest state (FS) | Stable |
|---|---|---|---|
| 0.50 | 0.4985 | 0.75 | yes |
| 0.51 | 0.5086 | 0.75 | yes |
| 0.52 | 0.5186 | 0.76 | yes |
| 0.53 | 0.5282 | 0.76 | yes |
| 0.54 | 0.5383 | 0.77 | yes |
| 0.55 | 0.5484 | 0.77 | yes |
| 0.56 | 0.5580 | 0.78 | yes |
| 0.57 | 0.5683 | 0.78 | yes |
| 0.58 | 0.5781 | 0.79 | yes |
| 0.59 | 0.5882 | 0.79 | yes |
| 0.60 | 0.5978 | 0.80 | yes |
| 0.61 | 0.6079 | 0.80 | yes |
| 0.62 | 0.6179 | 0.81 | yes |
| 0.63 | 0.6278 | 0.81 | yes |
| 0.64 | 0.6379 | 0.82 | yes |
| 0.65 | 0.6477 | 0.84 | yes |
| 0.66 | 0.6578 | 0.86 | yes |
| 0.67 | 0.6673 | 0.88 | yes |
| 0.68 | 0.6774 | 0.90 | yes |
| 0.69 | 0.6875 | 0.93 | yes |
| 0.70 | 0.6973 | 0.96 | yes |
| 0.71 | 0.7072 | 0.98 | yes |
| 0.72 | 0.7172 | 1.01 | yes |
| 0.73 | 0.7273 | 1.05 | yes |
| 0.74 | 0.7374 | 1.08 | yes |
| 0.75 | 0.7470 | 1.11 | yes |
| 0.76 | 0.7571 | 1.16 | yes |
| 0.77 | 0.7671 | 1.20 | yes |
| 0.78 | 0.7767 | 1.25 | yes |
| 0.79 | 0.7868 | 1.30 | yes |
| 0.80 | 0.7969 | 1.36 | yes |
| 0.81 | 0.8067 | 1.42 | yes |
| 0.82 | 0.8165 | 1.49 | yes |
| 0.83 | 0.8266 | 1.57 | yes |
| 0.84 | 0.8367 | 1.65 | yes |
| 0.85 | 0.8465 | 1.75 | yes |
| 0.86 | 0.8564 | 1.86 | yes |
| 0.87 | 0.8664 | 1.98 | yes |
| 0.88 | 0.8763 | 2.13 | no |

## Recovery from an overload burst

A -6 dBFS sine runs, and input samples 4096 to 5119 are replaced
by a DC burst. Recovery is the count of cycles after the burst until both states stay inside
the range they had before it (plus 5%).

| Burst (FS) | Largest state in the burst (FS) | Recovery (cycles) |
|---|---|---|
| 0.85 | 1.06 | 0 |
| 0.90 | 1.55 | 1 |
| 0.95 | 3.04 | 0 |

## Model at the crossings

From the output of `signoff sim corners/crossings.toml model` (build/longruns/crossings.log).

| Crossing | SNDR (dB) | SFDR (dB) | DR (dB) | Noise (uVrms) |
|---|---|---|---|---|
| ss_hot_lowv | 64.1 | 84.6 | 70.0 | 110.8 |
| ff_hot_lowv | 63.4 | 96.1 | 69.2 | 119.5 |
| ss_cold_lowrc | 64.8 | 91.3 | 70.7 | 102.0 |
| ff_hot_highrc | no figures | - | - | - |

At ff_hot_highrc the model bench stopped: the command of bench model exited with 1: model: DAC1 applies 1 in phi2 of cycle 0, the decision before is -1; see build/longruns/crossings/spec/model/ff_hot_highrc/command.log
