# Input-referred offset over mismatch

The sampler is not auto-zeroed, so its offset reaches the input directly, while integrator 1's
own offset is cancelled in its unity-gain reset phase. int1_offset prints the absolute offset
of the sampler and integrator 1 together, referred to the input. Sign-off runs 8 fixed-seed
samples at tt. To check that those 8 are not a lucky draw, 30 samples are run with
`make offset30` (`signoff sim signoff/nestle_sigma.toml int1_offset --corner tt --samples 30`).
Integrator 1 is its extracted layout in the runs of the current sampler, and its schematic
without wire-load estimates in the earlier ones.

| Run | Samples | Smallest | Largest | Mean of absolute values | Over 5 mV |
|---|---|---|---|---|---|
| make offset30, current sampler (current sinks), extracted integrator 1 | 30 | 0.12 mV | 5.34 mV | 2.28 mV | 1 |
| int1_offset in sign-off, current sampler, extracted integrator 1 | 8 | 0.35 mV | 4.66 mV | | 0 |
| make offset30, sampler with sink resistors, schematic | 30 | 0.47 mV | 16.70 mV | 4.87 mV | 16 |
| int1_offset in sign-off, sampler with sink resistors, first cut | 8 | 2.9 mV | 17.0 mV | | |
| int1_offset, schematic, an earlier sampler with current sinks (not kept) | 8 | 0.24 mV | 3.28 mV | 1.14 mV (sigma) | 0 |

Sorted, the 30 absolute offsets of the current sampler in mV are 0.12, 0.35, 0.64, 0.75, 0.85,
0.99, 1.05, 1.23, 1.43, 1.54, 1.69, 1.71, 1.89, 1.97, 2.00, 2.07, 2.17, 2.21, 2.47, 2.55, 2.64,
2.95, 3.05, 3.37, 4.04, 4.18, 4.26, 4.36, 4.66 and 5.34 (sample 27). A mean absolute value of
2.28 mV puts the signed sigma near 2.9 mV (the mean of a normal variable's magnitude is 0.8
sigma), so about one part in thirty misses the 5 mV row; the sign-off row's 8 samples read
4.66 mV at the worst.

The current sampler was sized from DC operating points of the sampler alone over 200 mismatch
draws at tt (the difference of the tracked and reset levels, in plain ngspice with the kit's
mismatch switch on), removing one device group's mismatch at a time by drawing it 16 times
larger. The sigma of the input-referred offset read 3.4 mV with 96 um2 input devices and plain
mirror loads, of which about 2.0 mV came from the pair, 2.2 mV from the mirror, 1.1 mV from R1
and R2 and 0.6 mV from the sinks. 0.05 V of degeneration under the mirror loads, a 192 um2 pair and R1 and R2
of 970 um2 each brought it to 1.9 mV in that measure. The transient runs above read more (about
2.9 mV), so the switches' charge and the clocked settling add to what a DC point shows. The earlier sampler with sink resistors
carried the same pair and mirror through a noise gain of 3.3, which is why it read three times
more.
