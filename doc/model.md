# Real-number model

The model in model/dsm_model.sv is the modulator as the loop equations see it, with the loop
logic itself (rtl/dsm_logic.sv) in the loop. The sampler, the two integrators and the comparator
are real-valued blocks that act once at the end of their phase, and the logic's DAC controls,
RSTI and RSTC steer them exactly as they steer the transistors. Every state is in full-scale
units, where 1 FS is 0.5 V differential at the input and at each integrator output.

## Equations

In phi1 the sampler tracks x and integrator 1 resets while its Cs1 samples the tracked level.
Integrator 2 integrates the step that integrator 1's output makes on its way back to the reset
level, with DAC2 taking the newest decision from L2. In the gap L2 closes and the comparator
decides on u2. In phi2 integrator 1 integrates the sampler's charge with DAC1 taking the
decision that L2 still holds, which is the one before the newest. Written out:

    q      = sampler_offset + sampler_gain x + sampler_cubic x^3
    v1    <- (1 - int1_leak) v1 + s1 (1 - r1i(s1)),   s1 = int1_input_gain q - int1_dac_gain y[n-1]
    u1     = v1 + int1_cubic v1^3
    v2    <- (1 - int2_leak) v2 + s2 (1 - r2i(s2)),   s2 = int2_input_gain (1 - r1r(u1)) u1 - int2_dac_gain y[n]
    u2     = v2 + int2_cubic v2^3
    y      = +1 if u2 >= comparator_offset - comparator_hysteresis y_previous / 2, else -1

The residues r1i, r1r and r2i are tables against step size (0.05 FS to 0.8 FS), interpolated
linearly and held beyond the ends. The factor (1 - r1r(u1)) is what sets this design apart from a
delaying integrator: integrator 2 samples integrator 1's output while integrator 1 is still
settling back to its reset level. The reset state is the circuit's: both integrators cleared and
L2 holding y = -1 until the first fall of PH1 after RST_N rises. Noise enters as seeded Gaussian
samples added to x, with sigma = noise_uvrms sqrt(128) / 0.5 V, so that the in-band part equals
the noise bench's .noise estimate.

## Characterisation

The model bench (benches/model.py) simulates the blocks at its own corner through the kit's
models and the sign-off netlist, with integrator 1 extracted, and fits the parameters
(nestle/characterise.py). Nothing is cached between benches.

| Parameter | Run | Fit |
|---|---|---|
| sampler_gain, _cubic, _offset | sampler with integrator 1 held in reset, nine levels from -0.9 FS to +0.9 FS | cubic least squares of the charge (reset minus track level) against the input |
| int1_*, int2_* gains, leak, cubic | whole loop on a 0.85 FS triangle (40-cycle period) over 100 cycles, clock stretched to 2 T | least squares of the per-cycle maps, with each DAC's decision read from its control lines |
| residues | the same loop at the nominal clock | shortfall against the settled map at the nominal run's own states, with a constant and a term in the state beside the table |
| comparator_offset, _hysteresis | comparator with the clock generator and logic on D, ramps of +/-0.012 FS up and down | thresholds after a -1 and after a +1 |
| noise_uvrms | the noise bench's per-phase .noise decks | the noise bench's estimate |

The loop runs closed through the real comparator rather than with D driven by the testbench,
because integrator 1's own offset and the small ratio errors pile up with nothing to correct them
in an open loop (u2 drifted by 0.025 FS in 30 driven cycles at tt). The first 17 cycles after
the release are dropped, which is how long integrator 2's output common mode takes to come up to
within 10 mV. The 2 T clock was checked against 4 T at ss_cold, where gains agree to 1.2e-5 and the
residues to 1e-4. The shortfall of the nominal run holds more than settling. Part of it is in proportion to the
state, as can be expected of a reset-opamp stage, whose output moves from the reset level to the
whole state in every phase, and part is constant.
Fitted as residues, both would turn into large residues of the small steps (-1.2e-3 at 0.05 FS at
ss_cold) and the model into a false third harmonic, so the fit carries a constant and a term in
the state, and the latter moves the leak to the nominal clock's (1.32e-3 against 1.15e-3 settled
at ss_cold). Integrator 1's offset has no parameter of its own, so it is folded into
sampler_offset as offset / a1. The whole characterisation takes about 4.5 minutes a corner with
two ngspice processes.

## Figures

Each run has 65536 samples with the tone in bin 13 (1015.625 Hz) and the band in bins 4 to 256,
measured by nestle/spectrum.py with a Blackman window. sndr_db is read at -6 dBFS and dr_db is
the SNDR at -60 dBFS plus 60 dB, both with noise. noise_uvrms is the in-band noise and distortion
at -60 dBFS referred to the input.

sfdr_db is read from the same -6 dBFS run with the noise samples off. With them on, the largest
in-band bin of a 65536-sample record is a noise bin, not a spur. At tt three seeds gave 79.5 dB,
78.7 dB and 76.4 dB with noise, while the same record without noise has its largest spur 93.3 dB
below the tone. The noisy figure is printed beside it as sfdr_with_noise_db. Note that the
noise-free record keeps every deterministic spur, idle tones included, which dither from the noise
would only lower.

## Agreement with the transistors

The agreement bench runs the whole transistor modulator (benches/modulator.sp at the bench's
corner) and, beside it, the characterisation and the model without noise, over the same 256
cycles at +0.3 FS from reset. It prints density_gap and bits_differ. Note that with the deck's
1 ns largest time step ngspice resolves some comparator decisions wrongly for inputs up to tens of
mV (4 to 13 in 100 decisions in the characterisation's loop decks, none with 50 ps steps through
each strobe), so bits_differ counts those as well as true model error. Finer steps
through every strobe make the whole-loop run about three times longer, which does not fit CI.
In a run of the agreement bench at tt (signoff sim, schematic with integrator 1 extracted) the
two bitstreams differed in 96 of 256 bits and had the same density, 0.3047.

## Tests

tests/test_model.py builds the model once with Verilator and checks it against nestle/loop.py:
the ideal parameter set gives the ideal loop's 256-cycle density at +0.3 FS and its SQNR at
-6 dBFS within 0.5 dB, a leak of 0.05 on integrator 1 lowers SQNR by what the loop equations
give, a sampler cubic gives the third harmonic that it must, and missing or garbled parameter files
stop the model itself with a clear message. tests/test_characterise.py checks each fit on
synthetic records with known answers.
