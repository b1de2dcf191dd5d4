# Front-end redesign for noise and offset

The front end with sink resistors at the sampler missed the dynamic-range rows by about 6 dB and
the offset row by a factor of three. This record holds the redesign of the sampler and
integrator 1. The sampler with current sinks is built and meets the offset row (Sampler, below).
Integrator 1's redesign was simulated and drawn on working copies of this tree and is not in the
circuits yet, because with it the combination that meets the noise rows still missed other rows
that are met today. Figures of working copies come from `signoff sim signoff/nestle_sigma.toml
BENCH --corner CORNER` on such a copy and say whether integrator 1 was its schematic or its
redrawn layout, extracted. Noise figures are .noise estimates from the noise bench, not a periodic
noise analysis.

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

The sampler is now built with current sinks (circuits/sampler.spice), into integrator 1 as it is
drawn today (Cs1 of 1 pF). Each summing node has a degenerated lvt NMOS sink (108 um by 4 um over
8.9 kOhm of poly) that draws 0.45 V / R1, so the tracked level stays at 0.45 V and the
amplifier's noise gain is 2 instead of 3.3. A small loop holds VICM across 3.5 R1 of poly and a
PMOS mirror copies that current into a replica of the sinks, so their current follows the sheet
resistance; its error amplifier has a degenerated pair and drives a current stage, not the sinks'
gates, so it slews to its final value within the supply ramp. The amplifier has a 192 um2 input
pair, mirror loads over 0.05 V of degeneration, 80 uA and 2.2 pF in its second stage, and 0.5 pF
across R2, whose zero cancels the summing node's pole from the larger pair. Integrator 2's
common-mode capacitors are doubled, because its common mode recovered too slowly behind the
faster integrator 1 (Design failures).

Figures of `signoff run signoff/nestle_sigma.toml` on the tree that brought in the current sinks
(2026-12-23; integrator 1 extracted, the sampler schematic), against the sampler with sink
resistors in the sign-off run before it:

| Figure | Corner | Sink resistors | Current sinks |
|---|---|---|---|
| int1_offset, worst of 8 | tt | 16.5 mV | 4.66 mV |
| noise bench, sampler's share | ff_hot | 60.1 uV | 37.1 uV |
| noise bench, total (dr_estimate) | ff_hot | 117.4 uV (69.5 dB) | 102.8 uV (70.7 dB) |
| model SNDR / dynamic range | ff_hot | 63.2 dB / 69.2 dB | 64.3 dB / 70.3 dB |
| model SFDR | ff_hot, ss_cold | 95.5 dB, 82.4 dB | 85.2 dB, 91.8 dB |
| sampler_gain | ff_hot | 61.5 dB | 60.6 dB |
| sampler charge gain | over corners | 0.9973 to 1.0027 | 0.9967 to 1.0034 |
| int1_step, whole chain | ss_cold | 59.2 ns | 69.3 ns |
| cm_startup | worst corner | 1.44 us | 1.64 us (ff_hot) |
| power | tt | 0.965 mW | 1.058 mW |

The sampler's noise now splits at ff_hot into its resistors (27% of its track sample), its
mirror (20%), the sinks and the rest (17%), and 63% of the track sample's variance lies above its
crossover. The remaining noise is integrator 1's, 94.0 uV at ff_hot.

The sampler has not yet been run into integrator 1's redesigned 2 pF sampling capacitors. The
first cut with a class AB output and a 1.1 pF feedback capacitor did not track it linearly
(below), and the built sampler's 0.5 pF feedback capacitor sets an R2 CF tail that already costs
about 0.3% of charge gain at ss_cold into 1 pF.

### Earlier working copy

With Cs1 at 2 pF the sampler with sink resistors no longer tracks linearly at the top of its
swing, so the model's SFDR falls to 73 dB at ff_hot. A sampler with current sinks at the summing
nodes (noise gain 2 instead of 3.3) was drawn up with a bias that forces VICM across eight R1
units, a 400 um2 pair, lvt loads at 96 um2, a class AB output stage and a 3.1 pF Miller
capacitor. With it and the redesigned integrator 1 extracted, the run at ff_hot gave the model
SNDR 70.4 dB, SFDR 88.3 dB and dynamic range 76.6 dB, and the noise bench 49.8 uV (76.9 dB) at
ff_hot, 43.7 uV at tt and 39.1 uV at ss_cold. The same run missed rows that are met today:

| Row | Figure | Limit |
|---|---|---|
| sampler_gain at ff_hot | 56.8 dB | 60 dB |
| sampler_gain_low at tt and ss_cold | 0.978, 0.943 | 0.995 |
| cm_startup at tt | 2.61 us | 2 us |
| int1_offset, worst of 8 | 5.33 mV (0.80 mV to 5.33 mV) | 5 mV |

The charge gain is the sampler's feedback capacitor (1.1 pF across R2), which sets a track time
constant near 20 ns, and cutting it to 0.13 pF made the track ring (0.940 at ff_hot), as in
Sampler ringing in track (Design failures). The start-up row moves from corner to corner with
each sampler (1.83 us at ss_cold with this one, 2.03 us with the one with sink resistors), so
integrator 1's common-mode loop needs more margin: three 0.5 pF units for each common-mode
capacitor read 1.44 us at tt and ss_cold on the schematic, but put the extracted step at 83.4 ns
and 84.5 ns, over the 80 ns row.

## Next steps

Integrator 1's redesign is the step that the noise rows wait for: 45.5 uV at ff_hot on a working
copy against 94.0 uV as built. It needs the sampler to track 2 pF linearly (more second-stage
current or a class AB stage, and CF sized again against the slower tail), integrator 1's
common-mode loop with more margin at the same settling (three units with the Miller capacitor at
2.4 pF is the next copy to run), and its layout redrawn, with offset and start-up held as they are
now.
