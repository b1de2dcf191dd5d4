# nestle-sigma datasheet

nestle-sigma is a second-order, single-bit, switched-capacitor lowpass delta-sigma modulator for
the audio ADC of a microcontroller on SKY130. It samples a differential input at 5.12 MHz and
gives one bit a clock cycle. The mean of the bitstream over a window equals the input over full
scale, and a decimation filter, which is not part of this IP, turns the bitstream into 20 kHz
audio samples at an oversampling ratio of 128. It runs from the chip's 1.4 V core supply over
1.3 V to 1.5 V and 0 C to 70 C, with no boosted clock and no switch at mid-rail.

## Function

The loop has two integrators with coefficients a1 = b1 = 1/4, a2 = 1/2 and b2 = 1/4 and a
noise transfer function of (1 - z^-1)^2. Each integrator is a unity-gain reset opamp. It
integrates in one phase, and in the other its output is shorted to its inverting input, so the
next stage samples the step between its integrating and reset levels. Integrator 1 applies the
decision of the cycle before (held in latch L2) and integrator 2 the newest one.

```
            PH2                PH1 PH2 RSTI DAC1        PH1 PH2 RSTI DAC2       PHC RSTC
             |                      |                        |                    |
INP/INN --> sampler --TP/TN--> integrator 1 --O1P/O1N--> integrator 2 --O2P/O2N--> comparator --D/DB--+
                                    ^                        ^                                         |
                                    +---- DAC1 (L2, y[n-1]) -+-- DAC2 (y[n]) <-------- logic <---------+
                                                                                        |
CLK --> clock generator --> PH1 PH1B PH2 PH2B PHC                                        +--> BIT
IBIAS, VREF --> bias --> VBP, VICM = 0.35 VREF
```

A bit of 1 means that the input was above the integrators' balance in that cycle (y = +1). After
RST_N rises, the integrators are released at the first fall of PH1, and the first decision is
registered on BIT at the CLK rise after it.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.4 V nominal, 1.3 V to 1.5 V |
| INP, INN | analog input | common mode 0.7 V, +/-0.5 V differential full scale, about 20 kOhm to the sampler's summing node per side |
| VREF | analog input | 1.0 V DAC reference from the chip, also the source of VICM |
| IBIAS | analog input | 10 uA sunk by the chip's bias generator |
| CLK | digital input | 5.12 MHz, 50% duty, CLK high in phi1 |
| RST_N | digital input | low clears both integrators and sets the comparator's SR latch and L2 to y = -1 |
| BIT | digital output | the decision, registered on the rising edge of CLK |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.3 | 1.4 | 1.5 | V |
| Temperature | 0 | 27 | 70 | C |
| Clock | | 5.12 | | MHz |
| VREF | | 1.0 | | V |
| IBIAS | | 10 | | uA |
| Input common mode | | 0.7 | | V |
| Differential input, full scale | -0.5 | | +0.5 | V |
| Source resistance, each input | | | 100 | Ohm |

The sign-off corners are tt (1.4 V, 27 C), ss_cold (ss, 1.3 V, 0 C, high R and C) and ff_hot
(ff, 1.5 V, 70 C, low R and C). The source resistance adds to the sampler's input resistor of
about 20 kOhm. The feedback resistor is drawn for a 100 Ohm source, and every further 100 Ohm
lowers the gain by 0.5%.

IBIAS and VREF must be present before VDD ramps for the start-up row to hold; the cm_startup
bench holds them at 10 uA and 1.0 V from time 0.

## Electrical characteristics

Every figure comes from the sign-off benches, run through `signoff` at the three corners on this
tree. The Source column says what was simulated. "Extracted" means integrator 1 drawn and
extracted with the other blocks as schematics (kit devices, junction areas, wire-load
estimates), "schematic" a bench without integrator 1, "model" the real-number model with its
parameters fitted at that corner from the extracted and schematic blocks, and ".noise estimate"
the folding of per-phase .noise runs, since ngspice has no periodic noise analysis. Every figure in
the table is that of the sign-off run of `make test` (`signoff run signoff/nestle_sigma.toml` and,
for integrator 1 alone, `signoff run signoff/int1_core.toml`), run by .ci/run on a clean clone.
The noise that the model adds is sized from the .noise estimate, so its SNDR and dynamic range
are estimates too.

| Parameter | Bench | Source | tt | ss_cold | ff_hot | Specification |
|---|---|---|---|---|---|---|
| SNDR, -6 dBFS, 1015.625 Hz, 20 kHz band | model | model | 65.4 dB | 66.3 dB | 64.4 dB | 68 dB, not met |
| Dynamic range (SNDR at -60 dBFS + 60 dB) | model | model | 71.4 dB | 72.4 dB | 70.2 dB | 76 dB, not met |
| SFDR, -6 dBFS, spurs without noise | model | model | 89.4 dB | 89.8 dB | 85.4 dB | 80 dB |
| In-band noise and distortion at -60 dBFS, input-referred | model | model | 94.2 uVrms | 84.5 uVrms | 106.7 uVrms | 35 uVrms (stretch) |
| In-band noise, input-referred, differential | noise | .noise estimate | 90.5 uVrms | 81.6 uVrms | 102.8 uVrms | |
| Bitstream density at +0.3 FS, 256 cycles from reset | modulator | extracted | 0.3047 | 0.3047 | 0.2969 | 0.28 to 0.32 |
| Density, model against transistors, same 256 cycles | agreement | model and extracted | 0 | 0 | 0.0078 | 0.015 |
| Power from VDD and VREF | modulator | extracted | 1.058 mW | - | - | 1.2 mW |
| Input-referred offset, 8 mismatch samples | int1_offset | extracted | 0.35 mV to 4.66 mV | - | - | 5 mV |
| Integrator 1 settling, 200 mV step to 0.2 mV, whole chain / integrator 1 alone | int1_step | extracted | - | 69.3 / 58.6 ns | - | 80 ns |
| Common mode settled after a 1 us supply ramp, IBIAS and VREF present | cm_startup | extracted | 0.85 us | 1.44 us | 1.64 us | 2 us |
| Sampler amplifier DC gain (the smallest at ff_hot) | sampler_loop | extracted | 67.2 dB | 68.5 dB | 60.6 dB | 60 dB |
| Smallest phase margin (integrator 1, reset phase) | int1_loop | extracted | 65.2 deg | 68.2 deg | 61.1 deg | 55 deg |
| Sampler charge gain at +/-0.8 FS | sampler_track | extracted | 1.0028 | 1.0034 | 0.9967 | 0.995 to 1.005 |
| Clock non-overlap, smaller of the two | clkgen | schematic | 4.3 ns | 6.2 ns | 3.4 ns | 3 ns to 8 ns |
| Comparator decision after the strobe | comparator | schematic | 2.1 ns | 2.7 ns | 2.6 ns | 4 ns |
| Strobes in which D changes state after the decision, 8 mismatch samples a corner | comparator | schematic | 0 | 0 | 0 | 0 |
| Logic bench failures, unknown outputs after reset | logic_bench | RTL (Icarus) | 0, 0 | - | - | 0, 0 |
| Logic worst slack, slow / fast Liberty, 5% derate, each at its corner's gap | flow | routed layout (OpenROAD) | 1.33 / 0.22 ns | - | - | 0 ns |
| Cycles in which RSTI or L2 moves when it must not | reset_release | schematic | 0 | 0 | 0 | 0 |

A dash marks a corner at which the row is not held. The corners are defined under Operating
conditions.

## Reset release

After RST_N rises, RSTI falls at the first fall of PH1, before PH2 rises, and L2 holds y = -1
through that cycle. The reset-release bench (clock generator, comparator and logic on
transistors) reads no cycle in which RSTI or L2 moves when it must not, over 65 cycles at every
sign-off corner and at the four crossings of the ranges (Reset release).

## Largest stable input and overload

The largest stable input comes from the model at ff_hot, the worst corner by SNDR (Longer runs of
the model, `make longruns`). A sine stays in range up to 0.96 FS, where both integrator states
stay within 2 FS and the SNDR within 6 dB of its 1 dB-a-dB rise from -6 dBFS. A DC input is
converted up to 0.87 FS (+/-0.435 V differential), where the states reach 1.98 FS, and at 0.88 FS
they pass 2 FS. The SNDR peaks near -5 dBFS (64.4 dB) and falls to 47.8 dB at 0 dBFS.

After an overload burst of 1024 cycles at 0.85 FS, 0.90 FS or 0.95 FS DC inside a -6 dBFS sine,
both states were back inside the range of the same sine without the burst within 4 cycles of the
burst's end, and stayed within 0.68 FS for the rest of the run. The
microcontroller should still keep a DC input within 0.87 FS.

## Curves

The spectrum and the SNDR curve are drawn by scripts/model_runs.py from the model's parameter
files at the worst corner by SNDR, ff_hot (`make longruns` runs the same steps).

![Output spectrum at -6 dBFS](spectrum.png)

![SNDR against input level](sndr_vs_level.png)

Integrator 1 as drawn in Magic, 53,230 um2 (`signoff run signoff/int1_core.toml`: DRC clean, LVS
matched):

![Integrator 1 layout](int1_core_layout.png)

## Known limitations

The SNDR and dynamic-range rows are not met. The in-band noise, a .noise estimate of 81.6 uVrms to
102.8 uVrms over the corners, is nearly twice what the noise budget assumed, because the
amplifiers' mirror devices add as much noise as their input pairs; integrator 1 gives 94.0 uVrms
of it at ff_hot. Integrator 1's redesign, which reached 45.5 uVrms at ff_hot within the power row
on a working copy, is not in this release (Front-end redesign for noise and offset).

The sampler amplifier is not auto-zeroed. Its current sinks keep its noise gain at 2, so its
input pair's offset reaches the input once. Over 30 mismatch samples the input-referred offset
lies between 0.12 mV and 5.34 mV, one of them over the 5 mV row (Input-referred offset over
mismatch). The microcontroller may remove it in the digital domain, after the decimation filter.

The model is a sampled-data model. It carries each block's gain, curvature, settling, offset and
noise as the transistor runs give them at each corner, but no mismatch, and the noise it adds is
white. See Real-number model for the fits and their limits.

With IBIAS or VREF ramping together with a 1 us supply ramp, the common mode settles later than
2 us after the ramp, which fails the start-up row. With IBIAS ramping, the slow node is the bias
line: its filter, loaded by every PMOS mirror gate of the IP, recovers over several microseconds
once the supply has pulled it up.
