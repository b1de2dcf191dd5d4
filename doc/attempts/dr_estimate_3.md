# dr_estimate, attempt 3: mirror at low gm and less common-mode capacitance

Change: attempt 2, and integrator 1's common-mode feedback capacitors from 0.6 pF to 0.4 pF on
each X (14 um units), which lowers C_X/Cs1.

Run: `signoff sim` of the noise bench at tt on a copy of the circuits with both changes,
schematic, .noise estimate.

| Figure | Before | After |
|---|---|---|
| noise_uvrms | 104.7 | 90.5 |
| int1_uvrms | 85.9 | 68.1 |
| dr_estimate_db | 70.5 | 71.8 |

Not kept: 4.2 dB short of the row, and an earlier cm_startup run with 0.5 pF on each X and a
0.25 pF level shift already read 2.03 us, over 2 us. Reaching 76 dB needs half the noise voltage, which is four times
integrator 1's Cc at the same bandwidth, so four times its input gm and current: about 0.7 mW
more against the 1.2 mW row.
