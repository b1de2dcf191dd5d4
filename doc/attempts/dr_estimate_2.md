# dr_estimate, attempt 2: integrator 1 mirror at low gm

Change: integrator 1 amplifier's mirror devices M3 and M4 from 40 um by 1 um (near weak
inversion) to 10 um by 4 um, so that their gm, and their share of the noise, falls against
the input pair's. The sampler as in the design (sink resistors).

Run: `signoff sim` of the noise bench at tt on a copy of the circuits with that change,
schematic, .noise estimate.

| Figure | Before | After |
|---|---|---|
| noise_uvrms | 104.7 | 93.8 |
| int1_uvrms | 85.9 | 72.5 |
| dr_estimate_db | 70.5 | 71.5 |

Not kept: 4.5 dB short of the row, and integrator 1 was frozen for its layout.
