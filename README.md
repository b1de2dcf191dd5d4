# nestle-sigma

nestle-sigma is the audio ADC front end of a microcontroller: a second-order, single-bit,
switched-capacitor lowpass delta-sigma modulator on SKY130. It samples at 5.12 MHz with an
oversampling ratio of 128 (20 kHz band), takes +/-0.5 V differential full scale against a 1.0 V
bench reference, and runs from the 1.4 V core supply (1.3 V to 1.5 V, 0 C to 70 C). The mean of
the bitstream equals the input over full scale. The decimation filter is not part of this IP.

Every switch in the design sees a node near ground or near a supply, because a mid-rail switch
does not turn on at 1.3 V. The integrators therefore use unity-gain reset opamps. In one phase an
opamp integrates, in the other its output is shorted to its inverting input, and the next stage
samples the step between the two levels. No switch sits in series with a sampling capacitor, and
no clock is boosted.

## Block diagram

```
            PH2                PH1 PH2 RSTI DAC1        PH1 PH2 RSTI DAC2       PHC RSTC
             |                      |                        |                    |
INP/INN --> sampler --TP/TN--> integrator 1 --O1P/O1N--> integrator 2 --O2P/O2N--> comparator --D/DB--+
           (track,            (reset in phi1,           (integrates in phi1,       (PMOS pair,         |
            reset in phi2)     integrates in phi2)       resets in phi2)            NMOS latch, SR)    |
                                    ^                        ^                                         |
                                    +---- DAC1 (L2, y[n-1]) -+-- DAC2 (y[n]) <-------- logic <---------+
                                                                                        |     (L2, DAC decode,
CLK --> clkgen --> PH1 PH1B PH2 PH2B PHC                                                 +--> BIT   reset, register)
IBIAS, VREF --> bias --> VBP, VICM = 0.35 VREF
```

The loop coefficients are a1 = b1 = 1/4, a2 = 1/2 and b2 = 1/4. Integrator 1 takes the decision
of the cycle before (held in latch L2) and integrator 2 the newest one, which gives a noise
transfer function of (1 - z^-1)^2. The opamp inputs and reset level sit at VICM = 0.35 V, the
outputs at 0.45 V, so the NMOS that cuts each integrating capacitor from the virtual ground never
forward-biases. A current sink at each sampler summing node, biased from a loop that holds VICM
across a poly reference so that it draws 0.45 V / R1, lifts the tracked level from about 0 V to
0.45 V and keeps the sampler's noise gain at 2. Level-shift capacitors cancel the remaining common-mode step each cycle, and
capacitive common-mode feedback pulls the integrator outputs back to 0.45 V.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.4 V nominal, 1.3 V to 1.5 V |
| INP, INN | analog input | common mode 0.7 V, +/-0.5 V differential full scale |
| VREF | analog input | 1.0 V DAC reference, also the source of VICM |
| IBIAS | analog input | 10 uA sunk by the chip's bias generator |
| CLK | digital input | 5.12 MHz, 50% duty |
| RST_N | digital input | low clears both integrators and sets the comparator's SR latch and L2 |
| BIT | digital output | one bit a CLK cycle |

## Results

The figures below come from the sign-off runs of `make test` by .ci/run on a clean clone of this
tree (`signoff run signoff/nestle_sigma.toml` and `signoff run signoff/int1_core.toml`, 2026-12-24).
Integrator 1 is drawn (layout/int1_core.tcl) and every bench of the whole-circuit configuration
simulates its extracted netlist, with the other blocks as hand-written schematics (kit devices,
junction areas, wire-load estimates). The Source column says which: "extracted" for integrator 1
drawn and the rest schematic, "schematic" for a bench without integrator 1, and ".noise estimate"
for the noise bench, whose figures fold per-phase .noise runs of each sampling configuration and
are not a periodic noise analysis. "Model" marks the real-number model, whose parameters the
model bench fits at each corner from the same blocks and whose noise is sized from that .noise
estimate; its figures come from the same sign-off run. The corners are tt (1.4 V, 27 C), ss_cold (ss, 1.3 V, 0 C, high
R and C) and ff_hot (ff, 1.5 V, 70 C, low R and C). A dash marks a corner at which the row is not
held. The [datasheet](doc/datasheet.md) gives the same figures for the team that takes the IP.

| Figure | Bench | Source | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Bitstream density, +0.3 FS DC, 256 cycles from reset | modulator | extracted | 0.3047 | 0.3047 | 0.2969 | 0.28 to 0.32 |
| Power from VDD and VREF, last 128 cycles | modulator | extracted | 1.058 mW | - | - | 1.2 mW |
| DAC of integrator 1 against the decision before, errors | modulator | extracted | 0 | 0 | 0 | 0 |
| Integrator 1 opamp DC gain | int1_loop | extracted | 65.4 dB | 65.9 dB | 62.5 dB | 60 dB |
| Integrator 1 phase margin, integrating / reset | int1_loop | extracted | 83 / 65 deg | 87 / 68 deg | 78 / 61 deg | 55 deg |
| Integrator 2 opamp DC gain | int2_loop | extracted | 65.1 dB | 65.7 dB | 61.9 dB | 60 dB |
| Integrator 2 phase margin, integrating / reset | int2_loop | extracted | 85 / 66 deg | 88 / 70 deg | 81 / 62 deg | 55 deg |
| Sampler amplifier DC gain | sampler_loop | extracted | 67.2 dB | 68.5 dB | 60.6 dB | 60 dB |
| Sampler phase margin, track / reset | sampler_loop | extracted | 86 / 76 deg | 95 / 75 deg | 78 / 74 deg | 55 deg |
| Integrator 1 settling, 200 mV step to 0.2 mV, whole chain | int1_step | extracted | - | 69.3 ns | - | 80 ns |
| The same, integrator 1 alone (int1_core configuration) | int1_step | extracted | - | 58.6 ns | - | 80 ns |
| The same at ss, 1.3 V, 70 C, integrator 1 alone | int1_step | extracted | - | 67.0 ns | - | 80 ns (own row) |
| Common mode settled after a 1 us supply ramp, IBIAS and VREF present | cm_startup | extracted | 0.85 us | 1.44 us | 1.64 us | 2 us |
| Sampler tracked level, 0 and +/-0.8 FS | sampler_track | extracted | 0.244 V to 0.646 V | 0.241 V to 0.643 V | 0.244 V to 0.642 V | 0.2 V to 0.7 V |
| Sampler charge gain at +/-0.8 FS | sampler_track | extracted | 1.0028 | 1.0034 | 0.9967 | 0.995 to 1.005 |
| Input-referred offset, 8 mismatch samples | int1_offset | extracted | 4.66 mV worst | - | - | 5 mV |
| SNDR at -6 dBFS | model | model | 65.4 dB | 66.3 dB | 64.4 dB | 68 dB, not met |
| Dynamic range, SNDR at -60 dBFS + 60 dB | model | model | 71.4 dB | 72.4 dB | 70.2 dB | 76 dB, not met |
| SFDR at -6 dBFS, spurs without noise | model | model | 89.4 dB | 89.8 dB | 85.4 dB | 80 dB |
| In-band noise and distortion at -60 dBFS | model | model | 94.2 uV | 84.5 uV | 106.7 uV | 35 uV (stretch) |
| Density gap, model against transistors, 256 cycles at +0.3 FS | agreement | model, extracted | 0 | 0 | 0.0078 | 0.015 |
| Logic bench failures / unknown outputs after reset | logic_bench | RTL, Icarus | 0 / 0 | - | - | 0 / 0 |
| Logic worst slack, slow / fast Liberty, 5% derate, each at its corner's gap | flow | routed, OpenROAD | 1.33 / 0.22 ns | - | - | 0 ns |
| Logic routing and DRC violations | flow | routed, OpenROAD | 0 | - | - | 0 |
| In-band noise, input-referred, differential | noise | .noise estimate | 90.5 uV | 81.6 uV | 102.8 uV | |
| Dynamic range from that noise and the ideal loop | noise | .noise estimate | 71.8 dB | 72.7 dB | 70.7 dB | 76 dB (own row), not met |
| VICM from VREF | bias | schematic | 349.98 mV | 349.98 mV | 349.98 mV | 345 mV to 355 mV |
| Clock non-overlap, phi1 to phi2 / phi2 to phi1 | clkgen | schematic | 4.3 / 4.4 ns | 6.2 / 6.3 ns | 3.4 / 3.5 ns | 3 ns to 8 ns |
| Comparator strobe after phi1 falls | clkgen | schematic | 1.7 ns | 2.5 ns | 1.3 ns | 1 ns to 3 ns |
| Comparator decision after the strobe | comparator | schematic | 2.1 ns | 2.7 ns | 2.6 ns | 4 ns |
| Strobes in which D changes state after the decision, 8 mismatch samples a corner | comparator | schematic | 0 | 0 | 0 | 0 (own row) |
| Cycles in which RSTI or L2 moves when it must not, 65 cycles | reset_release | schematic | 0 | 0 | 0 | 0 (own row) |

Integrator 1 drawn, from `signoff run signoff/int1_core.toml` on the GDS that `make layout`
writes: 53,230 um2, DRC clean in the kit's KLayout deck and Magic's rules, LVS matched, and a
planted layout fault (a via left out of the tail link) caught by LVS. That configuration's step
bench (benches/int1_alone_step.sp) holds the extracted integrator alone. Its sampling capacitors
are driven with the sampler's waveform through 400 Ohm, near the sampler's output impedance at
integrator 1's crossover, and its outputs carry integrator 2's sampling capacitors. Its two
settling rows are judged on the extracted netlist, and the run ends in SIGNOFF PASS.

![Integrator 1 layout](doc/int1_core_layout.png)

SNDR and dynamic range on the model are not met either. They are set by the same in-band noise as
the dynamic-range estimate, so they stand in signoff/pending. SFDR is read from the model's -6 dBFS run without its noise
samples, because with them the largest in-band bin of a 65536-sample record is a noise bin rather
than a spur (Real-number model, Figures).

The offset row is met, with 4.66 mV at the worst of its 8 samples against 5 mV. The sampler
amplifier is not auto-zeroed, but current sinks at its summing nodes keep its noise gain at 2, so
the input pair's offset reaches the input once, and its pair, degenerated mirror and resistors are
sized for it (Input-referred offset over mismatch holds a 30-sample run). The dynamic range
estimate is 5.3 dB short at ff_hot, where integrator 1 gives 94.0 uV and the sampler 37.1 uV of
the 102.8 uV total (.noise estimates, added in power). It stands in
signoff/pending with its best figure. The sampler is redesigned (Front-end redesign for noise and
offset); integrator 1's redesign, which read 45.5 uV on a working copy, is the next step. The
crossings of the supply, temperature and R and C ranges are in
Crossings of the ranges, and the review of the first cut is the last table of the design review.

## Using it

`make modulator` draws integrator 1 (`make layout`, Magic) and runs the whole modulator on
transistors at tt, printing its density and power. `make test` runs the Python unit tests, draws
integrator 1 and then runs `signoff run` whole on each configuration in signoff/. Both install the
Python packages they need (numpy, scipy and matplotlib) first, and both work in a new clone.

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice, Magic, netgen, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts under
$FLOW_HOME, and the SKY130 kit under $PDK_ROOT. signoff runs every bench at the three corners, draws
the mismatch samples and judges each figure against the locked limits in
signoff/nestle_sigma.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. A
last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which
holds every unmet row with its best figure and every part of the specification not built yet.
`make test` fails on SIGNOFF FAIL or SIGNOFF ERROR.

Longer runs stay out of CI: `make offset30` (30 mismatch samples), `make crossings` (the corner
crossings in corners/crossings.toml), `make gap165` (the clock generator's delay inverters at
L = 1.65 in a copy of the tree, recorded in Reset release), `make step350` (a 350 mV step at ss_cold), `make longruns`
(the model's SNDR against input level, largest stable input, overload recovery and the crossings,
recorded in doc/longer_runs.md), `make seeds` (the model's SNDR and dynamic range over three noise seeds at ff_hot, written to doc/model_seeds.md) and `make budget` (the paper error budget). `make layout_png` draws doc/int1_core_layout.png from the GDS.

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block, dsm_top wires them |
| benches | ngspice decks and their post-processing scripts |
| nestle | loop equations, spectrum, noise folding, waveform measurements, the characterisation and the model runner |
| scripts | the error budget and its inputs, the crossings table, the longer model runs and the layout picture |
| signoff | the sign-off configuration, locked limits and pending list |
| tests | unit tests, their cases, and the planted faults |
| doc | datasheet, design review, design failures, the model, mismatch, crossing and longer-run records, plots |
| layout | the Magic script that draws integrator 1 |
| corners | the crossing corners, run outside sign-off |
| rtl | the loop logic in SystemVerilog |
| model | the real-number model, its clock and its run top, for Verilator |
| tb | the logic's self-checking testbench and reset test, for Icarus |
| flow | the OpenROAD flow script, its configuration and constraints |
