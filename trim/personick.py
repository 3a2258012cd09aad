# ============================================================================
# personick.py                 effective input noise current
# ============================================================================
"""Effective input noise current of a receiver from its input-referred density.

The density is split into a white term, a term rising with f (flicker voltage
noise on the input capacitance) and a term rising with f squared (channel
noise on the input capacitance), each weighted by its Personick integral for a
rectangular NRZ input and a raised-cosine output, as in Goell, "Input
Amplifiers for Optical PCM Receivers", Section III.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23

# rectangular NRZ in, full raised-cosine out
I2 = 0.562
I3 = 0.0868


def weight(y):
    """|Hout/Hin|^2 at y = f / bit rate; zero from y = 1 on."""
    y = np.asarray(y, dtype=float)
    result = np.zeros_like(y)
    inside = (y > 0) & (y < 1)
    x = y[inside]
    result[inside] = (np.cos(np.pi * x / 2) ** 2 * np.pi * x / np.sin(np.pi * x)) ** 2
    result[y == 0] = 1.0
    return result


def integral(power, points=20001):
    """Integral of weight(y) * y**power from 0 to 1."""
    y = np.linspace(0.0, 1.0, points)
    return float(np.trapezoid(weight(y) * y**power, y))


# the f^1 term has no integral in the specification, so it comes from the same weight
I1 = integral(1)


def channel_term(gm, capacitance, gamma, i3, bit_rate, kelvin=300.0):
    """rms noise current of the channel term, (4kT gamma / gm) (2 pi C)^2 I3 B^3."""
    if gm <= 0 or capacitance <= 0 or bit_rate <= 0:
        raise ValueError("gm, capacitance and bit rate must be positive")
    mean_square = 4 * BOLTZMANN * kelvin * gamma / gm * (2 * math.pi * capacitance) ** 2 * i3 * bit_rate**3
    return math.sqrt(mean_square)


def fit_density(frequency, density, bit_rate):
    """Fit S(f) = a + b f + c f^2 to an input current density (A^2/Hz) up to the bit rate.

    The fit is weighted like the integral it feeds, so the band that matters
    is matched best. Returns (a, b, c).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 8:
        raise ValueError("density needs at least 8 points, one per frequency")
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(frequency))):
        raise ValueError("density holds a non-finite value")
    if np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("density must be non-negative on rising frequencies")
    band = frequency <= bit_rate
    if band.sum() < 8 or frequency[0] > 0.02 * bit_rate or frequency[band][-1] < 0.9 * bit_rate:
        raise ValueError("density must cover 2% to 90% of the bit rate")
    f = frequency[band]
    s = density[band]
    y = f / bit_rate
    # log spacing: weight each point by its share of the band
    share = np.gradient(f) * weight(y)
    # normalised basis, so the three columns are of one size
    basis = np.vstack([np.ones_like(y), y, y**2]).T
    scale = np.sqrt(share / share.max())[:, None]
    norm = s.max()
    if norm == 0:
        return 0.0, 0.0, 0.0
    solution, *_ = np.linalg.lstsq(basis * scale, s / norm * scale[:, 0], rcond=None)
    a, b, c = solution * norm
    return float(a), float(b / bit_rate), float(c / bit_rate**2)


def effective_current(frequency, density, bit_rate, i2=I2, i3=I3, i1=None):
    """Effective input noise current (A rms) from an input current density (A^2/Hz)."""
    a, b, c = fit_density(frequency, density, bit_rate)
    i1 = I1 if i1 is None else i1
    mean_square = a * i2 * bit_rate + b * i1 * bit_rate**2 + c * i3 * bit_rate**3
    if not np.isfinite(mean_square) or mean_square <= 0:
        raise ValueError("fitted noise is not positive")
    return math.sqrt(mean_square)


def direct_current(frequency, density, bit_rate):
    """The same figure by integrating the density under the weight, as a cross-check."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    y = np.linspace(0.0, 1.0, 4001)
    interpolated = np.interp(y * bit_rate, frequency, density)
    return math.sqrt(bit_rate * float(np.trapezoid(interpolated * weight(y), y)))
