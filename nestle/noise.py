"""Noise of switched-capacitor stages from .noise spectra, and the in-band sums of the budget."""

import numpy as np

BOLTZMANN = 1.380649e-23


def kt(celsius):
    return BOLTZMANN * (celsius + 273.15)


def frozen_variance(frequency, density, unity_gain_hz):
    """Variance that a sampling edge freezes on a node.

    density is the node's .noise spectrum in V/sqrt(Hz) for the configuration that is open at the
    edge; it is squared and integrated up to ten times that loop's unity-gain frequency.
    """
    frequency, density = _spectrum(frequency, density)
    return _integrate_to(frequency, density, 10.0 * unity_gain_hz)


def fraction_above(frequency, density, unity_gain_hz):
    """Part of frozen_variance() that lies between the loop's unity-gain frequency and ten times it."""
    frequency, density = _spectrum(frequency, density)
    whole = _integrate_to(frequency, density, 10.0 * unity_gain_hz)
    if not whole > 0:
        raise ValueError("the frozen variance is zero, so it has no part above the crossover")
    return 1.0 - _integrate_to(frequency, density, unity_gain_hz) / whole


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("a noise spectrum needs matching 1-D frequency and density arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the noise spectrum holds NaN or infinity")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density < 0):
        raise ValueError("noise frequencies must rise from above 0 Hz and densities be non-negative")
    return frequency, density


def _integrate_to(frequency, density, upper):
    if not frequency[0] < upper <= frequency[-1]:
        raise ValueError(f"the spectrum ({frequency[0]:g} Hz to {frequency[-1]:g} Hz) must reach {upper:g} Hz")
    inside = frequency < upper
    top = np.exp(np.interp(np.log(upper), np.log(frequency), np.log(np.maximum(density, 1e-30))))
    f = np.append(frequency[inside], upper)
    power = np.append(density[inside], top) ** 2
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f)))


def folded_input_variance(phases, oversampling):
    """In-band input-referred variance of one half from the edges that freeze white noise each cycle.

    phases is a list of (frozen variance, scale) pairs, one for each sampling edge; scale is
    C_X / Cs1 for a node X whose charge reaches integrator 1, and 1 for the sampler's output.
    White noise frozen once a cycle spreads evenly to fs/2, so 1/oversampling of it falls in band.
    """
    if oversampling < 1:
        raise ValueError("the oversampling ratio must be at least 1")
    total = 0.0
    for variance, scale in phases:
        if variance < 0 or scale <= 0:
            raise ValueError("frozen variances are non-negative and scales positive")
        total += scale**2 * variance
    return total / oversampling


def flicker_in_band(density_1khz, gain, low_hz, high_hz):
    """In-band variance of 1/f noise of density_1khz (V/sqrt(Hz) at 1 kHz) through gain.

    Flicker noise is already in band, so it is integrated over the band and never divided by
    the oversampling ratio.
    """
    if not 0 < low_hz < high_hz:
        raise ValueError("the band needs 0 < low < high")
    return gain**2 * density_1khz**2 * 1e3 * np.log(high_hz / low_hz)


def miller_frozen_variance(celsius, cc, beta, noise_factor):
    """Analytic stand-in for frozen_variance() of a two-stage Miller opamp in a loop of feedback factor beta.

    The input-referred white density 8 kT noise_factor / gm, through a one-pole loop of
    bandwidth beta gm / (2 pi Cc), leaves 2 kT noise_factor beta / Cc at the virtual ground
    (and the same over beta at the output).
    """
    return 2.0 * kt(celsius) * noise_factor * beta / cc


def tian_loop_gain(amplifier_v, node_v, probe_i):
    """Loop gain from the two runs of a Tian probe.

    amplifier_v and node_v are the voltages on either side of the series probe while it is
    excited, probe_i the current through it while the shunt probe is excited.
    """
    amplifier_v, node_v, probe_i = (np.asarray(v, dtype=complex) for v in (amplifier_v, node_v, probe_i))
    if not amplifier_v.shape == node_v.shape == probe_i.shape or amplifier_v.ndim != 1:
        raise ValueError("the probe runs need matching 1-D vectors")
    voltage = -amplifier_v / node_v
    current = probe_i / (-1.0 - probe_i)
    return (voltage * current - 1.0) / (voltage + current + 2.0)


def unity_gain_frequency(frequency, loop_gain):
    """First frequency at which the loop gain's magnitude falls through 1, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise ValueError("a loop gain needs matching 1-D frequency and gain arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ValueError("the loop gain holds NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("loop-gain frequencies must rise from above 0 Hz")
    falls = np.flatnonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))
    if magnitude[0] < 1.0 or falls.size == 0:
        raise ValueError(f"the loop gain ({magnitude[0]:.3g} at {frequency[0]:g} Hz) never falls through 1")
    k = falls[0]
    position = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    return float(np.exp(np.log(frequency[k]) + position * (np.log(frequency[k + 1]) - np.log(frequency[k]))))


def band_variance(frequency, density, low_hz, high_hz, points=400):
    """Variance of a density (V/sqrt(Hz)) between low_hz and high_hz, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("a noise spectrum needs matching 1-D frequency and density arrays")
    if not 0 < low_hz < high_hz:
        raise ValueError("the band needs 0 < low < high")
    if not frequency[0] <= low_hz < high_hz <= frequency[-1]:
        raise ValueError(f"the spectrum ({frequency[0]:g} Hz to {frequency[-1]:g} Hz) must cover {low_hz:g} Hz to {high_hz:g} Hz")
    grid = np.geomspace(low_hz, high_hz, points)
    level = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30))))
    power = level**2
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))


def ktc_variance(celsius, sampling, switched):
    """kT/C that one half freezes in a cycle, referred to the charge of its sampling capacitor.

    The sampling capacitor and the switched ones (DAC and level shift) on the same node are
    sampled twice a cycle.
    """
    if sampling <= 0 or switched < 0:
        raise ValueError("capacitances must be positive")
    return 2.0 * kt(celsius) * (1.0 + switched / sampling) / sampling


def first_order_shaping(oversampling, gain):
    """In-band share of a folded variance that a first-order difference shapes, referred through gain.

    White noise of variance v added once a cycle after integrator 1 reaches the input as
    v (1 - z^-1) / gain, and pi^2 / (3 OSR^2) of its folded power is left in band.
    """
    if oversampling < 1 or gain <= 0:
        raise ValueError("the oversampling ratio must be at least 1 and the gain positive")
    return (np.pi / oversampling) ** 2 / 3.0 / gain**2
