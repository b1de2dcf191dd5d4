"""Input-referred noise of the modulator from the per-phase .noise configurations."""

import math

from nestle import loop, noise, noise_decks, spectrum

# a device in the rest is named in the notes from this part of its sample up
REST_NOTE = 0.01


def estimate(phases, celsius, settings):
    osr = settings["oversampling"]
    first, second = phases["phi1"], phases["phi2"]
    figures = {}

    # sampler, both phases, already differential
    track, reset = first["sampler"], second["sampler"]
    sampler = noise.folded_input_variance([(track.frozen_variance(), 1.0), (reset.frozen_variance(), 1.0)], osr)
    resistors = track.spectrum.poly_resistors()
    if not any(name.startswith("r.xsmp.") for name in resistors):
        raise noise_decks.NoiseRunError("the sampler's track-phase output has no poly resistor share")
    resistor = noise.folded_input_variance([(track.frozen_variance(resistors), 1.0)], osr)
    if not resistor > 0:
        raise noise_decks.NoiseRunError("the poly resistors make no noise in .noise")

    # sampler flicker, in band and not folded
    low, high = (b * settings["clock_hz"] / settings["samples"] for b in (spectrum.FIRST_BIN, spectrum.LAST_BIN))
    flicker = noise_decks.flicker_difference(track.spectrum, reset.spectrum, low, high)

    # integrator 1: X frozen in reset and in integration, scaled by C_X / Cs1
    # C_X is the island that X forms through the switches closed in each phase, less Ci1. Noise
    # frozen on X at the end of integration reaches Ci1 as C_X times that voltage, and the rest of
    # the step it puts on O is not integrated, so it is shaped out of band like integrator 2's input.
    int1 = []
    for configuration in (first["int1"], second["int1"]):
        caps = noise_decks.capacitances(configuration, "tp")
        int1.append((configuration.frozen_variance(), caps["total"] / caps["sampling"], caps))
    int1_variance = noise.folded_input_variance([(v, s) for v, s, _ in int1], osr)

    # kT/C of Cs1, Cdac1 and the level-shift capacitor, two halves
    caps1 = int1[0][2]
    ktc = 2.0 * noise.ktc_variance(celsius, caps1["sampling"], caps1["switched"]) / osr

    # integrator 2 and its kT/C, referred to u1 and first-order shaped
    int2 = []
    for configuration in (first["int2"], second["int2"]):
        caps = noise_decks.capacitances(configuration, "o1p")
        int2.append((configuration.frozen_variance(), caps["total"] / caps["sampling"], caps))
    caps2 = int2[0][2]
    at_u1 = (noise.folded_input_variance([(v, s) for v, s, _ in int2], osr)
             + 2.0 * noise.ktc_variance(celsius, caps2["sampling"], caps2["switched"]) / osr)
    int2_variance = at_u1 * noise.first_order_shaping(osr, loop.A1)

    # quantization of the ideal loop at -6 dBFS
    tone = loop.coherent_tone(10 ** (-6 / 20), settings["tone_bin"], settings["samples"])
    bits, _, _ = loop.run(tone)
    quantization = spectrum.analyse_bits(bits, settings["tone_bin"])["noise_rms_fs"] * settings["full_scale_v"]

    terms = {"sampler": sampler, "int1": int1_variance, "int2": int2_variance, "ktc": ktc, "flicker": flicker}
    total = sum(terms.values())
    full_scale_rms = settings["full_scale_v"] / math.sqrt(2.0)
    figures["noise_uvrms"] = math.sqrt(total) * 1e6
    figures["dr_estimate_db"] = 20.0 * math.log10(full_scale_rms / math.sqrt(total + quantization**2))
    for name, variance in terms.items():
        figures[f"{name}_uvrms"] = math.sqrt(variance) * 1e6
    figures["quantization_uvrms"] = quantization * 1e6
    figures["resistor_noise_uvrms"] = math.sqrt(resistor) * 1e6
    for phase in (first, second):
        for block, configuration in phase.items():
            figures[f"fu_{block}_{configuration.name}_mhz"] = configuration.unity_gain_hz / 1e6
    figures["cs1_pf"] = caps1["sampling"] * 1e12
    figures["int1_cx_pf"] = caps1["total"] * 1e12
    return figures


def breakdown(phases):
    """Device-class shares and the part above crossover of each frozen sample, with notes on the rest."""
    figures, notes = {}, []
    for phase, block in (("phi1", "sampler"), ("phi2", "sampler"), ("phi1", "int1"), ("phi2", "int1")):
        configuration = phases[phase][block]
        label = f"{block}_{configuration.name}"
        shares, rest = configuration.shares()
        for name in noise_decks.CLASSES:
            figures[f"share_{label}_{name}_pct"] = 100.0 * shares[name]
        figures[f"above_fu_{label}_pct"] = 100.0 * configuration.above_unity_gain()
        largest = [f"{device} {100.0 * part:.1f}%" for device, part in rest[:3] if part >= REST_NOTE]
        if largest:
            notes.append(f"{label} rest, largest: {', '.join(largest)}")
    caps = noise_decks.capacitances(phases["phi2"]["int1"], "tp")
    figures["int1_cx_integrate_pf"] = caps["total"] * 1e12
    return figures, notes
