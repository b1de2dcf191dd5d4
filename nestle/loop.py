"""Difference equations of the second-order loop, in units of full scale."""

import numpy as np

A1 = 0.25
B1 = 0.25
A2 = 0.5
B2 = 0.25


def run(x, a1=A1, b1=B1, a2=A2, b2=B2, leak1=0.0, leak2=0.0, newest=False, y_before=-1.0):
    """Run the loop on the input x (full-scale units) from the reset state.

    Integrator 1 is delay-free and takes the previous decision, integrator 2 delays by one cycle:
        u1[n]   = (1 - leak1) u1[n-1] + a1 x[n] - b1 y[n-1]
        u2[n+1] = (1 - leak2) u2[n]   + a2 u1[n] - b2 y[n]
        y[n]    = +1 if u2[n] >= 0 else -1
    Reset clears both integrators and holds L2 at y[-1] = y_before. With newest=True integrator 1
    takes y[n] instead, the slip that turns the NTF denominator into 1 + z^-1 - z^-2.
    Returns the decisions y and the integrator states u1[n], u2[n].
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise ValueError("loop input must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(x)):
        raise ValueError("loop input holds NaN or infinity")
    y = np.empty(x.size)
    u1 = np.empty(x.size)
    u2 = np.empty(x.size)
    state1 = 0.0
    state2 = 0.0
    last = float(y_before)
    for n in range(x.size):
        y[n] = 1.0 if state2 >= 0.0 else -1.0
        u2[n] = state2
        state1 = (1.0 - leak1) * state1 + a1 * x[n] - b1 * (y[n] if newest else last)
        u1[n] = state1
        state2 = (1.0 - leak2) * state2 + a2 * state1 - b2 * y[n]
        last = y[n]
    return y, u1, u2


def density(bits):
    """Mean of a bitstream of +/-1 values."""
    bits = np.asarray(bits, dtype=float)
    if bits.size == 0 or not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("a bitstream holds only -1 and +1")
    return float(bits.mean())


def coherent_tone(amplitude, tone_bin, samples):
    """Sine of the given amplitude (full-scale units) that falls exactly on an FFT bin."""
    n = np.arange(samples)
    return amplitude * np.sin(2.0 * np.pi * tone_bin * n / samples)
