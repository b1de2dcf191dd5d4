# Front-end redesign for noise and offset

The built front end misses the dynamic-range rows by about 6 dB and the offset row by a factor of
three (README, Results). This record holds the redesign of the sampler and integrator 1 that was
simulated on working copies of this tree. It is not in the circuits yet, because the combination
that meets the noise rows still misses other rows that are met today (listed below). Every figure
here comes from `signoff sim signoff/nestle_sigma.toml BENCH --corner CORNER` on such a copy, and
says whether integrator 1 was its schematic or its redrawn layout, extracted. Noise figures are
.noise estimates from the noise bench, not a periodic noise analysis.

## Integrator 1

The redesign follows Noise, as built and as planned now (architecture), with two departures that
the runs forced.

| Part | Built | Redesign |
|---|---|---|
| First-stage load | lvt diode mirror, 40 um by 1 um | regular nfet low-voltage mirror, 3.9 um and 3.7 um by 2 um, gates one lvt diode (8 um by 1 um, 2 uA from VBP) above D1 |
| Second stage | 90 uA, M6 150 um, M7 420 um | 130 uA, M6 215 um, M7 600 um |
| Miller capacitor and zero resistor | 1.6 pF, 2.9 kOhm | 2.7 pF in two units, 0.75 kOhm |
| Ci1, Cs1, Cdac1, CL | 4, 1, 0.5, 0.27 pF | 8, 2, 1, 0.5 pF, all in 0.5 pF units |
| Common-mode capacitors | 0.6 pF to O and to OX, on X | 1 pF to O and to OX on plates joined to X in integration and shorted to their own output in reset |
| First stage | 56 uA | 56 uA, unchanged |

The first stage stays at 56 uA. Doubling it bought 1.3 uV on the stack that architecture
records, and the power row needs the current elsewhere. The Miller capacitor does the work
instead: at ff_hot (schematic, hand-corrected for the common-mode capacitors that the old bench
missed) integrator 1 read 56.8 uV with 1.6 pF, 52.1 uV with 2.0 pF, 48.5 uV with 2.4 pF and
44.4 uV with 3.0 pF. The step at ss_cold (int1_step, whole chain, schematic) stayed between
62 ns and 71 ns up to 2.7 pF and reached 85 ns at 3.0 pF, so 2.7 pF with Rz at 0.75 kOhm is the
choice. The common-mode capacitors are shorted to their own outputs in reset rather than held at
VICM, because VICM cannot take their charge (Design failures).

Integrator 1 was redrawn to these sizes (60,869 um2, 11 by 5 capacitor array in a ring of
dummies, the low-voltage mirror's three devices side by side) and `signoff run
signoff/int1_core.toml` ended in SIGNOFF PASS, with settle_ns 77.1 at ss_cold and 78.1 at 70 C on
the extracted netlist (65.8 ns and 49.0 ns on the schematic).

| Figure, extracted integrator 1, old sampler | tt | ss_cold | ff_hot |
|---|---|---|---|
| int1_loop gain, margins integrating / reset | 69.1 dB, 77 / 68 deg | 70.8 dB, 78 / 69 deg | 63.7 dB, 75 / 65 deg |
| int1_step, whole chain | - | 75.8 ns | - |
| cm_startup | 1.25 us | 2.03 us, missed | 0.56 us |
| noise bench, integrator 1 alone | - | 37.3 uV | 45.5 uV |
| modulator density and power | 0.2969, 1.088 mW | - | - |
| model SFDR (sampler_cubic 0.0027) | - | - | 73.0 dB, missed |

## Sampler

With Cs1 at 2 pF the built sampler no longer tracks linearly at the top of its swing, so the
model's SFDR falls to 73 dB at ff_hot. A sampler with current sinks at the summing nodes (noise
gain 2 instead of 3.3) was drawn up with a bias that forces VICM across eight R1 units, a
400 um2 pair, lvt loads at 96 um2, a class AB output stage and a 3.1 pF Miller capacitor. With it
and the redesigned integrator 1 extracted, the run at ff_hot gave the model SNDR 70.4 dB, SFDR
88.3 dB and dynamic range 76.6 dB, and the noise bench 49.8 uV (76.9 dB) at ff_hot, 43.7 uV at tt
and 39.1 uV at ss_cold. The same run missed rows that are met today:

| Row | Figure | Limit |
|---|---|---|
| sampler_gain at ff_hot | 56.8 dB | 60 dB |
| sampler_gain_low at tt and ss_cold | 0.978, 0.943 | 0.995 |
| cm_startup at tt | 2.61 us | 2 us |
| int1_offset, worst of 8 | 5.33 mV (0.80 mV to 5.33 mV) | 5 mV |

The charge gain is the sampler's feedback capacitor (1.1 pF across R2), which sets a track time
constant near 20 ns, and cutting it to 0.13 pF made the track ring (0.940 at ff_hot), as in
Sampler ringing in track (Design failures). The start-up row moves from corner to corner with
each sampler (1.83 us at ss_cold with this one, 2.03 us with the built one), so integrator 1's
common-mode loop needs more margin: three 0.5 pF units for each common-mode capacitor read
1.44 us at tt and ss_cold on the schematic, but put the extracted step at 83.4 ns and 84.5 ns,
over the 80 ns row.

## Next steps

The numbers above put every noise row within reach at about 1.1 mW. What remains is a sampler
whose track settles linearly into 2 pF without the feedback capacitor's time constant (a faster
loop at the same Miller capacitor, or the feedback capacitor with a smaller R2), integrator 1's
common-mode loop with more margin at the same settling (three units with the Miller capacitor at
2.4 pF is the next copy to run), and the offset's last 10%.
