# Model noise seeds

Written by scripts/model_seeds.py (`make seeds`) from the parameter file of `signoff run signoff/nestle_sigma.toml` at ff_hot.
Each figure comes from the real-number model with its noise sized from the .noise estimate,
and only the seed of the noise samples changes between the columns.

| Seed | SNDR at -6 dBFS (dB) | Dynamic range (dB) |
|---|---|---|
| 1 | 64.37 | 70.24 |
| 2 | 65.52 | 71.81 |
| 3 | 63.87 | 69.76 |

SNDR spans 63.87 dB to 65.52 dB (1.65 dB) and the dynamic range 69.76 dB to 71.81 dB (2.05 dB).
