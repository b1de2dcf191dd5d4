"""In-band SNDR, SFDR and noise of a modulator record."""

import numpy as np
from scipy.signal import windows

FIRST_BIN = 4
LAST_BIN = 256
LOBE = 3  # half-width of the Blackman main lobe, in bins


def power_spectrum(record):
    """One-sided power in each bin, scaled so that a sine of amplitude A sums to A**2 / 2 over its lobe."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise ValueError(f"a record is 1-D, this one has shape {record.shape}")
    samples = record.size
    if samples < 1024 or samples & (samples - 1):
        raise ValueError(f"a record holds a power of two of at least 1024 samples, not {samples}")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds NaN or infinity")
    window = windows.blackman(samples, sym=False)
    spectrum = np.fft.rfft(window * record)
    return 2.0 * np.abs(spectrum) ** 2 / (samples * np.sum(window**2))


def analyse(record, tone_bin, first_bin=FIRST_BIN, last_bin=LAST_BIN):
    """SNDR and SFDR of a coherent tone, with noise and distortion summed over first_bin..last_bin."""
    if not first_bin + LOBE <= tone_bin <= last_bin - LOBE:
        raise ValueError(f"tone bin {tone_bin} must lie inside the band {first_bin}..{last_bin} with its lobe")
    power = power_spectrum(record)
    band = np.arange(first_bin, last_bin + 1)
    lobe = np.arange(tone_bin - LOBE, tone_bin + LOBE + 1)
    peak = band[np.argmax(power[band])]
    if abs(peak - tone_bin) > 1:
        raise ValueError(f"the largest in-band bin is {peak}, not the tone bin {tone_bin}")
    rest = np.setdiff1d(band, lobe)
    signal = power[lobe].sum()
    noise = power[rest].sum()
    return {
        "signal_dbfs": 10.0 * np.log10(signal / 0.5),
        "sndr_db": 10.0 * np.log10(signal / noise),
        "sfdr_db": 10.0 * np.log10(power[lobe].max() / power[rest].max()),
        "noise_rms_fs": float(np.sqrt(noise)),
    }


def analyse_bits(bits, tone_bin, first_bin=FIRST_BIN, last_bin=LAST_BIN):
    """analyse() for a bitstream, which must hold only -1 and +1."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("a bitstream is 1-D and holds only -1 and +1")
    return analyse(bits, tone_bin, first_bin, last_bin)


def worst(figures, better):
    """The (corner, value) pair that is worst of {corner: value}; better is 'higher' or 'lower'."""
    if better not in ("higher", "lower"):
        raise ValueError(f"better is 'higher' or 'lower', not {better!r}")
    if not figures:
        raise ValueError("no figures to pick from")
    for corner, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"corner {corner} has no finite figure ({value})")
    pick = min if better == "higher" else max
    corner = pick(figures, key=figures.get)
    return corner, figures[corner]
