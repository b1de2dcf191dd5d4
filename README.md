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
forward-biases. A sink resistor at each sampler summing node lifts its tracked level from about
0 V to 0.45 V. Level-shift capacitors cancel the remaining common-mode step each cycle, and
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

Every figure below comes from the schematic (hand-written SPICE with junction areas and wire
load estimates, kit devices only), simulated in ngspice by the sign-off run of `make test`
(`signoff run signoff/nestle_sigma.toml`, from .ci/run on a clean clone, 2026-12-22). The corners
are tt (1.4 V, 27 C), ss_cold (ss, 1.3 V, 0 C, high R and C) and ff_hot (ff, 1.5 V, 70 C, low R
and C). A dash marks a corner at which the row is not held. The integrator 1 layout, the
real-number model and the logic's RTL are not built yet, so no figure here comes from an
extracted layout or the model.

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Bitstream density, +0.3 FS DC, 256 cycles from reset | modulator | 0.3047 | 0.3047 | 0.3047 | 0.28 to 0.32 |
| Power from VDD and VREF, last 128 cycles | modulator | 0.965 mW | - | - | 1.2 mW |
| DAC of integrator 1 against the decision before, errors | modulator | 0 | 0 | 0 | 0 |
| Integrator 1 opamp DC gain | int1_loop | 65.4 dB | 66.0 dB | 62.6 dB | 60 dB |
| Integrator 1 phase margin, integrating / reset | int1_loop | 81 / 65 deg | 85 / 69 deg | 76 / 61 deg | 55 deg |
| Integrator 2 opamp DC gain | int2_loop | 65.1 dB | 65.7 dB | 61.9 dB | 60 dB |
| Integrator 2 phase margin, integrating / reset | int2_loop | 81 / 62 deg | 84 / 66 deg | 77 / 58 deg | 55 deg |
| Sampler amplifier DC gain | sampler_loop | 64.9 dB | 65.6 dB | 61.5 dB | 60 dB |
| Sampler phase margin, track / reset | sampler_loop | 73 / 67 deg | 76 / 73 deg | 71 / 62 deg | 55 deg |
| Integrator 1 settling, 200 mV step to 0.2 mV | int1_step | - | 36.3 ns | - | 80 ns |
| Common mode within 10 mV after a 1 us supply ramp | cm_startup | 0.95 us | 0.95 us | 0.17 us | 2 us |
| Sampler tracked level, 0 and +/-0.8 FS | sampler_track | 0.253 V to 0.654 V | 0.253 V to 0.654 V | 0.254 V to 0.652 V | 0.2 V to 0.7 V |
| Sampler charge gain at +/-0.8 FS | sampler_track | 1.0018 | 1.0028 | 0.9972 | 0.995 to 1.005 |
| VICM from VREF | bias | 349.98 mV | 349.98 mV | 349.98 mV | 345 mV to 355 mV |
| Clock non-overlap, phi1 to phi2 / phi2 to phi1 | clkgen | 4.3 / 4.4 ns | 6.2 / 6.3 ns | 3.4 / 3.5 ns | 3 ns to 8 ns |
| Comparator strobe after phi1 falls | clkgen | 1.7 ns | 2.5 ns | 1.3 ns | 1 ns to 3 ns |
| Comparator decision after the strobe | comparator | 2.0 ns | 2.7 ns | 2.5 ns | 4 ns |
| Input-referred offset, 8 mismatch samples | int1_offset | 17.0 mV worst | - | - | 5 mV, not met |

Integrator 1's real steps reach 350 mV. That step (`make step350`, outside sign-off, schematic)
settled to 0.2 mV in 82 ns at ss_cold, against 36 ns for the 200 mV row. The offset row is not
met: the sampler amplifier is not auto-zeroed and its input devices reach the input through the
noise gain of 3.3. It stands in signoff/pending with its best figure. The clock generator,
comparator, loop logic and bias cell have their own benches and rows in the same configuration.

The error budget (`make budget`, scripts/budget.py) allots 54.6 uVrms of in-band noise at 70 C,
which is 76.2 dB of dynamic range against a full-scale sine. That is a paper figure from .noise
methods and the loop equations, not a simulation of this circuit.

## Using it

`make modulator` runs the whole modulator on transistors at tt and prints its density and power.
`make test` runs the Python unit tests and then `signoff run` whole on each configuration in
signoff/. Both install the Python packages they need (numpy and scipy) first.

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice and the SKY130 kit under $PDK_ROOT. signoff runs every bench at the three corners, draws
the mismatch samples and judges each figure against the locked limits in
signoff/nestle_sigma.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. A
last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which
holds every unmet row with its best figure and every part of the specification not built yet.
`make test` fails on SIGNOFF FAIL or SIGNOFF ERROR.

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block, dsm_top wires them |
| benches | ngspice decks and their post-processing scripts |
| nestle | loop equations, spectrum, noise folding and waveform measurements |
| scripts | the error budget and its inputs |
| signoff | the sign-off configuration, locked limits and pending list |
| tests | unit tests, their cases, and the planted faults |
| doc | design review table and the record of design failures |
