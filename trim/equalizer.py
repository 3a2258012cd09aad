# ============================================================================
# equalizer.py                 equalizer code pick from AC responses
# ============================================================================
"""Pick the equalizer code whose transimpedance is flattest where the doublet lives.

Every code shares the roll-off of the equalizer pole and the stages after it.
That roll-off is fitted as one pole from 15 to 25 MHz, where the code only
scales the response, and divided out before flatness is judged from 100 kHz
to 5 MHz. Judged over the whole band without this, the flattest code is an
overboosted one.
"""

import numpy as np

ROLLOFF_BAND = (15e6, 25e6)
FLAT_BAND = (100e3, 5e6)


def _check(frequency, responses):
    frequency = np.asarray(frequency, dtype=float)
    responses = np.abs(np.asarray(responses, dtype=complex))
    if responses.ndim != 2 or responses.shape[1] != frequency.size or responses.shape[0] < 2:
        raise ValueError("responses must be codes by frequencies")
    if not np.all(np.isfinite(responses)) or np.any(responses <= 0):
        raise ValueError("responses must be finite and non-zero")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    for low, high in (ROLLOFF_BAND, FLAT_BAND):
        if frequency[0] > low or frequency[-1] < high:
            raise ValueError("responses must cover 100 kHz to 25 MHz")
    return frequency, responses


def common_pole(frequency, responses):
    """Single pole with the slope that all codes share from 15 to 25 MHz.

    The stages after the equalizer give more than one pole, so the pole is
    taken from the local slope s = dln|Z|/dln f at the band centre, where a
    single pole has s = -x / (1 + x) with x = (f / fp)^2.
    """
    frequency, responses = _check(frequency, responses)
    band = (frequency >= ROLLOFF_BAND[0]) & (frequency <= ROLLOFF_BAND[1])
    if band.sum() < 3:
        raise ValueError("too few points from 15 to 25 MHz")
    centre = np.sqrt(ROLLOFF_BAND[0] * ROLLOFF_BAND[1])
    poles = []
    for magnitude in responses:
        slope = np.polyfit(np.log(frequency[band]), np.log(magnitude[band]), 1)[0]
        if not -1 < slope < 0:
            raise ValueError(f"roll-off slope {slope:.2f} from 15 to 25 MHz is not that of one pole")
        poles.append(centre * np.sqrt((1 + slope) / -slope))
    return float(np.median(poles))


def flatness_db(frequency, responses):
    """Peak-to-peak ripple of every code from 100 kHz to 5 MHz, with the common roll-off removed."""
    frequency, responses = _check(frequency, responses)
    pole = common_pole(frequency, responses)
    corrected = responses * np.sqrt(1.0 + (frequency / pole) ** 2)
    band = (frequency >= FLAT_BAND[0]) & (frequency <= FLAT_BAND[1])
    decibels = 20 * np.log10(corrected[:, band])
    return decibels.max(axis=1) - decibels.min(axis=1)


def pick_code(frequency, responses):
    """Index of the flattest code."""
    return int(np.argmin(flatness_db(frequency, responses)))


def _complex_fit(frequency, response, columns):
    rows = np.vstack(columns).T
    stacked = np.vstack([rows.real, rows.imag])
    target = np.concatenate([response.real, response.imag])
    solution, *_ = np.linalg.lstsq(stacked, target, rcond=None)
    return solution


def lead_lag(frequency, response, band=(10e3, 20e6)):
    """Zero and pole time constants of K (1 + s tz) / (1 + s tp) fitted to a complex response."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or not np.all(np.isfinite(response)):
        raise ValueError("one finite response point per frequency is needed")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 6:
        raise ValueError("too few points in the fitting band")
    s = 2j * np.pi * frequency[inside]
    h = response[inside]
    gain, gain_zero, tau_pole = _complex_fit(frequency[inside], h, [np.ones_like(s), s, -s * h])
    if gain <= 0 or gain_zero <= 0 or tau_pole <= 0:
        raise ValueError("response is not a lead network")
    return gain_zero / gain, tau_pole


def single_pole(frequency, response, band=(10e3, 10e6)):
    """Time constant of R / (1 + s tau) fitted to a complex response."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or not np.all(np.isfinite(response)):
        raise ValueError("one finite response point per frequency is needed")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 4:
        raise ValueError("too few points in the fitting band")
    s = 2j * np.pi * frequency[inside]
    z = response[inside]
    resistance, tau = _complex_fit(frequency[inside], z, [np.ones_like(s), -s * z])
    if resistance <= 0 or tau <= 0:
        raise ValueError("response is not a single pole")
    return tau


def trim_range(tau_input, tau_zeros):
    """Shortest and longest zero, and the largest step, in percent of the input time constant."""
    zeros = np.asarray(tau_zeros, dtype=float)
    if tau_input <= 0 or zeros.ndim != 1 or zeros.size < 2 or not np.all(zeros > 0):
        raise ValueError("time constants must be positive, with two codes at least")
    percent = 100 * zeros / tau_input
    return float(percent.min()), float(percent.max()), float(np.abs(np.diff(percent)).max())


def range_lines(tau_input, tau_zeros):
    """The zero of every code and the range figures, as a bench prints them."""
    low, high, step = trim_range(tau_input, tau_zeros)
    return ["zero by code, % of the input time constant: "
            + " ".join(f"{100 * tau / tau_input:.1f}" for tau in tau_zeros),
            f"tau_input_ns = {tau_input * 1e9:.2f}",
            f"tau_low_pct = {low:.2f}",
            f"tau_high_pct = {high:.2f}",
            f"step_max_pct = {step:.2f}"]
