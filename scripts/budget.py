#!/usr/bin/env python3
"""Error budget of nestle-sigma: noise, gain and settling allotments, and the capacitors, Cc and currents they set."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nestle import loop, noise, spectrum  # noqa: E402

DEFAULT_INPUTS = Path(__file__).with_name("budget.toml")

REQUIRED = {
    "loop": ["oversampling", "clock_hz", "full_scale_v", "vref_v", "vicm_v", "vocm_v", "temperature_c", "tone_bin", "samples"],
    "allocation": ["ktc_uv", "sampler_uv", "int1_opamp_uv"],
    "technology": ["input_gm_over_id", "second_gm_over_id", "noise_factor", "flicker_1khz_nv", "opamp_gain_db", "x_parasitic_pf"],
    "timing": ["phase_ns", "int1_settle_ns", "int1_slew_ns", "sampler_slew_ns", "settle_error", "reset_pole_ratio"],
    "integrators": ["cm_start_error_v", "cm_final_error_v", "cm_cycles", "ci2_over_ci1"],
    "sampler": ["r1_ohm", "source_ohm"],
    "power": ["int2_ua", "comparator_clock_logic_ua", "bias_ua", "vref_ua", "supply_v"],
}

# sink resistor over R1: tracked level at VOCM for a 0.7 V input common mode
SINK_RATIO = 7.0 / 9.0


class BudgetError(Exception):
    pass


def read_inputs(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError(f"{path}: cannot read the budget inputs ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: not valid TOML ({error})") from None
    for section, keys in REQUIRED.items():
        if not isinstance(data.get(section), dict):
            raise BudgetError(f"{path}: section [{section}] is missing")
        for key in keys:
            value = data[section].get(key)
            if value is None:
                raise BudgetError(f"{path}: [{section}] {key} is missing")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise BudgetError(f"{path}: [{section}] {key} must be a positive number, not {value!r}")
    return data


def choose(inputs):
    """Capacitors per half, Cc and currents, from the allotments."""
    lp, alloc, tech, timing, integ, smp = (inputs[k] for k in ("loop", "allocation", "technology", "timing", "integrators", "sampler"))
    kt = noise.kt(lp["temperature_c"])
    osr = lp["oversampling"]
    fs, vref, step_cm = lp["full_scale_v"], lp["vref_v"], lp["vocm_v"] - lp["vicm_v"]
    out = {}

    # common-mode recovery sets Ccm against Ci
    ratio = (integ["cm_final_error_v"] / integ["cm_start_error_v"]) ** (1.0 / integ["cm_cycles"])
    ccm_over_ci = (1.0 / ratio - 1.0) / 2.0

    def level_shift(cs, cdac, ccm):
        return ((2.0 * ccm - cs) * step_cm + cdac * vref / 2.0) / vref

    # kT/C of Cs1, Cdac1 and Cls1 sets Cs1
    v2 = (alloc["ktc_uv"] * 1e-6) ** 2
    cs1 = 1e-12
    for _ in range(20):
        ci1 = cs1 / loop.A1
        cdac1 = loop.B1 * ci1 * fs / vref
        cls1 = level_shift(cs1, cdac1, ccm_over_ci * ci1)
        cs1 = 4.0 * kt * (1.0 + (cdac1 + cls1) / cs1) / (osr * v2)
    cs1 = math.ceil(cs1 / 0.125e-12 - 1e-9) * 0.125e-12
    ci1 = cs1 / loop.A1
    ccm1 = math.ceil(ccm_over_ci * ci1 / 0.05e-12 - 1e-9) * 0.05e-12
    cdac1 = loop.B1 * ci1 * fs / vref
    cls1 = level_shift(cs1, cdac1, ccm1)
    ci2 = integ["ci2_over_ci1"] * ci1
    cs2 = loop.A2 * ci2
    ccm2 = ccm1 * ci2 / ci1
    cdac2 = loop.B2 * ci2 * fs / vref
    cls2 = level_shift(cs2, cdac2, ccm2)
    out.update(cs1=cs1, ci1=ci1, cdac1=cdac1, ccm1=ccm1, cls1=cls1, cs2=cs2, ci2=ci2, cdac2=cdac2, ccm2=ccm2, cls2=cls2)

    # integrator 1 opamp: noise sets Cc, settling the unity-gain frequency
    cx1 = cs1 + cdac1 + cls1 + 2.0 * ccm1 + tech["x_parasitic_pf"] * 1e-12
    beta1 = (ci1 + ccm1) / (ci1 + ccm1 + cx1 - ccm1)
    v2 = (alloc["int1_opamp_uv"] * 1e-6) ** 2
    per_half = (cx1 / cs1) ** 2 * noise.miller_frozen_variance(lp["temperature_c"], 1.0, 1.0 + beta1, tech["noise_factor"])
    cc1 = 2.0 * per_half / (osr * v2)
    tau1 = (timing["int1_settle_ns"] - timing["int1_slew_ns"]) * 1e-9 / math.log(1.0 / timing["settle_error"])
    fu1 = 1.0 / (2.0 * math.pi * beta1 * tau1)
    gm1 = 2.0 * math.pi * fu1 * cc1
    load1 = cx1 + cs2 + tech["x_parasitic_pf"] * 1e-12
    gm6 = 2.0 * math.pi * timing["reset_pole_ratio"] * fu1 * load1
    out.update(cx1=cx1, beta1=beta1, cc_int1=cc1, fu_int1=fu1, tail_int1=2.0 * gm1 / tech["input_gm_over_id"],
               second_int1=gm6 / tech["second_gm_over_id"])

    # sampler: settling sets the unity-gain frequency, noise then sets Cc
    gain = 2.0 + 1.0 / SINK_RATIO
    tau_s = (timing["phase_ns"] - timing["sampler_slew_ns"]) * 1e-9 / math.log(1.0 / timing["settle_error"])
    fus = gain / (2.0 * math.pi * tau_s)
    v2 = (alloc["sampler_uv"] * 1e-6) ** 2
    resistors = kt * smp["r1_ohm"] * 2.0 * math.pi * fus
    spare = osr * v2 / 2.0 - resistors
    if spare <= 0:
        raise BudgetError("the sampler's resistors alone exceed its noise allotment")
    ccs = 2.0 * kt * tech["noise_factor"] * (1.0 + gain) / spare
    gms = 2.0 * math.pi * fus * ccs
    loads = cs1 + tech["x_parasitic_pf"] * 1e-12
    out.update(noise_gain=gain, cc_sampler=ccs, fu_sampler=fus, tail_sampler=2.0 * gms / tech["input_gm_over_id"],
               second_sampler=(2.0 * math.pi * timing["reset_pole_ratio"] * fus * loads) / tech["second_gm_over_id"]
               + lp["vicm_v"] / (SINK_RATIO * smp["r1_ohm"]))
    return out


def noise_table(inputs, chosen):
    lp, tech, smp = inputs["loop"], inputs["technology"], inputs["sampler"]
    kt = noise.kt(lp["temperature_c"])
    osr = lp["oversampling"]
    fs = lp["full_scale_v"]
    rows = []

    tone = loop.coherent_tone(10 ** (-6 / 20), lp["tone_bin"], lp["samples"])
    bits, _, _ = loop.run(tone)
    quantization = spectrum.analyse_bits(bits, lp["tone_bin"])["noise_rms_fs"] * fs
    rows.append(("quantization, ideal loop at -6 dBFS", quantization))

    cs1 = chosen["cs1"]
    ktc = 2.0 * 2.0 * kt * (1.0 + (chosen["cdac1"] + chosen["cls1"]) / cs1) / (cs1 * osr)
    rows.append(("kT/C of Cs1, Cdac1 and Cls1", math.sqrt(ktc)))

    gain = chosen["noise_gain"]
    track = noise.miller_frozen_variance(lp["temperature_c"], chosen["cc_sampler"], 1.0 / gain, tech["noise_factor"]) * gain**2
    track += kt * smp["r1_ohm"] * 2.0 * math.pi * chosen["fu_sampler"]
    reset = noise.miller_frozen_variance(lp["temperature_c"], chosen["cc_sampler"], 1.0, tech["noise_factor"])
    sampler = 2.0 * noise.folded_input_variance([(track, 1.0), (reset, 1.0)], osr)
    rows.append(("sampler resistors and amplifier, both phases", math.sqrt(sampler)))

    low, high = (b * lp["clock_hz"] / lp["samples"] for b in (spectrum.FIRST_BIN, spectrum.LAST_BIN))
    flicker = 2.0 * noise.flicker_in_band(tech["flicker_1khz_nv"] * 1e-9, gain - 1.0, low, high)
    rows.append(("sampler amplifier flicker, track minus reset", math.sqrt(flicker)))

    scale = chosen["cx1"] / cs1
    phases = [(noise.miller_frozen_variance(lp["temperature_c"], chosen["cc_int1"], beta, tech["noise_factor"]), scale)
              for beta in (1.0, chosen["beta1"])]
    int1 = 2.0 * noise.folded_input_variance(phases, osr)
    rows.append(("integrator 1 opamp, both phases", math.sqrt(int1)))

    shaping = (math.pi / osr) ** 2 / 3.0 / loop.A1**2
    int2 = 2.0 * 2.0 * kt * (1.0 + 1.0) / chosen["cs2"] / osr * shaping
    rows.append(("integrator 2, first-order shaped", math.sqrt(int2)))
    return rows


def error_terms(inputs, chosen):
    """Finite gain and settling, as extra in-band noise and as density shift at +0.3 FS."""
    lp, tech, timing = inputs["loop"], inputs["technology"], inputs["timing"]
    gain = 10 ** (tech["opamp_gain_db"] / 20)
    leak1 = (1.0 + chosen["cx1"] / chosen["ci1"]) / gain
    leak2 = (1.0 + (chosen["cs2"] + chosen["cdac2"] + chosen["cls2"] + 2 * chosen["ccm2"]) / chosen["ci2"]) / gain
    tone = loop.coherent_tone(10 ** (-6 / 20), lp["tone_bin"], lp["samples"])
    ideal = spectrum.analyse_bits(loop.run(tone)[0], lp["tone_bin"])
    leaky = spectrum.analyse_bits(loop.run(tone, leak1=leak1, leak2=leak2)[0], lp["tone_bin"])
    extra = max(leaky["noise_rms_fs"] ** 2 - ideal["noise_rms_fs"] ** 2, 0.0) ** 0.5 * lp["full_scale_v"]

    tau = (timing["int1_settle_ns"] - timing["int1_slew_ns"]) * 1e-9 / math.log(1.0 / timing["settle_error"])
    settle = math.exp(-(timing["phase_ns"] - timing["int1_slew_ns"]) * 1e-9 / tau)
    return {"leak1": leak1, "leak2": leak2, "gain_noise_uv": extra * 1e6, "sqnr_ideal_db": ideal["sndr_db"],
            "sqnr_leaky_db": leaky["sndr_db"], "settle_residue": settle}


def density_window(x=0.3, cycles=256, low=0.28, high=0.32):
    """Input errors (full-scale units) that take the 256-cycle density out of its window, both sides."""
    ideal = loop.density(loop.run(np.full(cycles, x))[0])
    steps = np.arange(1, 400) * 1e-4
    up = next(s for s in steps if loop.density(loop.run(np.full(cycles, x + s))[0]) > high)
    down = next(s for s in steps if loop.density(loop.run(np.full(cycles, x - s))[0]) < low)
    return ideal, up, down


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("inputs", nargs="?", default=DEFAULT_INPUTS)
    args = parser.parse_args(argv)
    try:
        inputs = read_inputs(args.inputs)
        chosen = choose(inputs)
        rows = noise_table(inputs, chosen)
        errors = error_terms(inputs, chosen)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2

    lp = inputs["loop"]
    total = math.sqrt(sum(value**2 for _, value in rows))
    full_scale_rms = lp["full_scale_v"] / math.sqrt(2.0)
    print(f"In-band noise, input-referred, differential, {lp['temperature_c']:g} C")
    print("| Source | uVrms |")
    print("|---|---|")
    for name, value in rows:
        print(f"| {name} | {value * 1e6:.1f} |")
    print(f"| total, root sum of squares | {total * 1e6:.1f} |")
    print(f"dynamic range against a full-scale sine: {20 * math.log10(full_scale_rms / total):.1f} dB")
    print()
    print(f"finite gain ({inputs['technology']['opamp_gain_db']:g} dB): leak {errors['leak1']:.4f} and {errors['leak2']:.4f}, "
          f"SQNR {errors['sqnr_ideal_db']:.1f} dB ideal, {errors['sqnr_leaky_db']:.1f} dB leaky, {errors['gain_noise_uv']:.1f} uV more")
    print(f"settling residue of integrator 1 at the end of its phase: {errors['settle_residue']:.1e}")
    ideal, up, down = density_window()
    print(f"density at +0.3 FS over 256 cycles from reset: {ideal:.4f}; window left at +{up:.4f} FS or -{down:.4f} FS of input error")
    print()
    print("Chosen values, per half")
    print("| Item | Value |")
    print("|---|---|")
    for key in ("cs1", "ci1", "cdac1", "cls1", "ccm1", "cs2", "ci2", "cdac2", "cls2", "ccm2", "cx1", "cc_int1", "cc_sampler"):
        print(f"| {key} | {chosen[key] * 1e12:.4f} pF |")
    print(f"| beta1, integrating phase | {chosen['beta1']:.3f} |")
    print(f"| integrator 1 unity-gain frequency | {chosen['fu_int1'] / 1e6:.1f} MHz |")
    print(f"| sampler unity-gain frequency | {chosen['fu_sampler'] / 1e6:.1f} MHz |")
    currents = {"integrator 1 tail": chosen["tail_int1"], "integrator 1 second stage": chosen["second_int1"],
                "sampler tail": chosen["tail_sampler"], "sampler second stage": chosen["second_sampler"]}
    for name, value in currents.items():
        print(f"| {name} | {value * 1e6:.0f} uA |")
    pw = inputs["power"]
    supply = 2.0 * sum(currents.values()) * 1e6 + pw["int2_ua"] + pw["comparator_clock_logic_ua"] + pw["bias_ua"]
    print(f"supply current at tt: {supply:.0f} uA from VDD, {pw['vref_ua']:.0f} uA from VREF, "
          f"{(supply * pw['supply_v'] + pw['vref_ua'] * lp['vref_v']) / 1000:.2f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
