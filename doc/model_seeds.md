# Model noise seeds

Written by scripts/model_seeds.py (`make seeds`) from the parameter file of `signoff run signoff/nestle_sigma.toml` at ff_hot.
Each figure comes from the real-number model with its noise sized from the .noise estimate,
and only the seed of the noise samples changes between the columns.

| Seed | SNDR at -6 dBFS (dB) | Dynamic range (dB) |
|---|---|---|
| 1 | 64.35 | 70.31 |
| 2 | 65.57 | 71.85 |
| 3 | 63.91 | 69.80 |

SNDR spans 63.91 dB to 65.57 dB (1.66 dB) and the dynamic range 69.80 dB to 71.85 dB (2.05 dB).
