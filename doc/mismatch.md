# Input-referred offset over mismatch

The sampler is not auto-zeroed, so its offset reaches the input directly, while integrator 1's
own offset is cancelled in its unity-gain reset phase. int1_offset prints the absolute offset
of the sampler and integrator 1 together, referred to the input. Sign-off runs 8 fixed-seed
samples at tt. To check that those 8 are not a lucky draw, 30 samples were run once with
`make offset30` (`signoff sim signoff/nestle_sigma.toml int1_offset --corner tt --samples 30`),
on the schematic of every block, with integrator 1 without its wire-load estimates.

| Run | Samples | Smallest | Largest | Mean of absolute values | Over 5 mV |
|---|---|---|---|---|---|
| make offset30, schematic, sink resistors | 30 | 0.47 mV | 16.70 mV | 4.87 mV | 16 |
| int1_offset in sign-off, schematic, first cut | 8 | 2.9 mV | 17.0 mV | | |
| int1_offset, schematic, current sinks (not kept) | 8 | 0.24 mV | 3.28 mV | 1.14 mV (sigma) | 0 |

Sorted, the 30 absolute offsets in mV are 0.47, 0.78, 0.82, 1.23, 1.26, 1.44, 2.27, 3.00, 3.08,
3.20, 4.25, 4.66, 4.79, 4.88, 5.17, 5.25, 5.35, 5.39, 5.46, 5.52, 5.72, 5.86, 5.90, 5.94, 6.71,
7.17, 7.48, 8.14, 8.26 and 16.70. A mean absolute value of 4.87 mV puts the signed sigma near
6 mV (the mean of a normal variable's magnitude is 0.8 sigma), so the 5 mV row fails at about
half of all parts. Sample 1 of both runs is the same draw and gives the largest figure.

The sampler with degenerated current sinks at its summing nodes (noise gain 2, a 300 um2 input
pair, 10 kOhm resistors of 480 um2) met the row on all 8 samples, but its sink bias starts too
late and cm_startup missed 2 us. The attempts are in Design failures. The sampler in the design
keeps its sink resistors, and int1_offset stays on the pending list with its best figure.
