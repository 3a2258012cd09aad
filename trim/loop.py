# ============================================================================
# loop.py                      return ratio and phase margin of a loop
# ============================================================================

import numpy as np


def return_ratio(vx, ix, vy, iy):
    """Tian's return ratio from the driving-side voltage and the probe current of both runs."""
    return -1 / (1 - 1 / (2 * (ix * vy - vx * iy) + vx + iy))


def phase_margin(frequency, ratio):
    """Phase margin in degrees and the unity-gain frequency; the loop must have gain above 1 at first."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if ratio.shape != frequency.shape or ratio.size < 2 or not np.all(np.isfinite(ratio)):
        raise ValueError("loop gain is missing, garbled or not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain {magnitude[0]:.2f} at {frequency[0]:.3g} Hz is under 1")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("loop gain stays above 1 over the whole sweep")
    k = below[0]
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing = np.exp(np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise ValueError(f"loop gain has a phase of {phase[0]:.0f} degrees at {frequency[0]:.3g} Hz, positive feedback")
    at_crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180 + at_crossing, crossing
