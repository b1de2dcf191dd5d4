# dr_estimate, attempt 1: sampler noise gain 2

Change: the sampler's sink resistors replaced by degenerated NMOS current sinks biased from a
loop that forces VICM across a poly reference, a 300 um2 input pair, 10 kOhm resistors and a
2.5 pF Miller capacitor, which cuts the sampler amplifier's noise gain from 3.3 to 2.

Run: `signoff sim signoff/nestle_sigma.toml noise --corner tt`, schematic, .noise estimate.

| Figure | Before | After |
|---|---|---|
| noise_uvrms | 104.7 | 97.9 |
| sampler_uvrms | 55.4 | 46.7 |
| int1_uvrms | 85.9 | 84.2 |
| dr_estimate_db | 70.5 | 71.1 |

Not kept: the sink bias starts late and cm_startup read 3.2 us to 5 us against 2 us (Design
failures, current sinks at the sampler's summing nodes).
