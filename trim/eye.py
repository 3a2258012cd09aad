# ============================================================================
# eye.py                       PRBS7 pattern, eye opening and bit errors
# ============================================================================

import numpy as np


def prbs7(length, state=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1), starting from a non-zero 7-bit state."""
    if not 0 < state < 128:
        raise ValueError("PRBS7 state must be 1 to 127")
    bits = []
    for _ in range(length):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=int)


def _samples(values, bits):
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.ndim != 1 or values.shape != bits.shape or values.size == 0:
        raise ValueError("one sample is needed for every bit")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample is not finite")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    if bits.min() == bits.max():
        raise ValueError("the pattern needs both ones and zeros")
    return values, bits


def eye_opening(values, bits, pulse_peak, baseline):
    """Vertical eye opening over the isolated pulse, in percent.

    values are the latch input at the sampling instant of each bit, pulse_peak
    and baseline the same signal for an isolated one and in the dark. A closed
    eye gives a negative figure.
    """
    values, bits = _samples(values, bits)
    pulse = float(pulse_peak) - float(baseline)
    if not np.isfinite(pulse) or pulse <= 0:
        raise ValueError("the isolated pulse must rise above the baseline")
    opening = values[bits == 1].min() - values[bits == 0].max()
    return 100.0 * opening / pulse


def eye_margin(values, bits, threshold=0.0):
    """Smallest distance of any sample from the threshold on its own side (negative for an error)."""
    values, bits = _samples(values, bits)
    signed = np.where(bits == 1, values - threshold, threshold - values)
    return float(signed.min())


def bit_errors(received, sent):
    """Count of received bits that differ from those sent, bit for bit.

    A received bit of -1 (a level between the logic thresholds) is an error.
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    if received.shape != sent.shape or received.size == 0:
        raise ValueError("received and sent bits must have the same non-zero length")
    if not np.all((sent == 0) | (sent == 1)):
        raise ValueError("sent bits must be 0 or 1")
    if not np.all((received == 0) | (received == 1) | (received == -1)):
        raise ValueError("received bits must be 0, 1 or -1")
    return int(np.count_nonzero(received != sent))


def logic_levels(voltages, supply):
    """Bits from voltages, refusing any that sit between 30% and 70% of the supply."""
    voltages = np.asarray(voltages, dtype=float)
    if voltages.size == 0 or not np.all(np.isfinite(voltages)):
        raise ValueError("no valid voltages")
    undecided = (voltages > 0.3 * supply) & (voltages < 0.7 * supply)
    bits = (voltages >= 0.5 * supply).astype(int)
    bits[undecided] = -1
    return bits


def wave_at(times, signal, instants):
    """A sampled wave read at given instants, every one of which must lie inside it."""
    times, signal = np.asarray(times, dtype=float), np.asarray(signal, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if times.ndim != 1 or times.shape != signal.shape or times.size < 2:
        raise ValueError("wave is missing or garbled")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(signal))) or np.any(np.diff(times) < 0):
        raise ValueError("wave is not finite or its times fall")
    if instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("no valid instants")
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise ValueError("an instant lies outside the wave")
    return np.interp(instants, times, signal)


def edge_margin(times, signal, instants, bits, threshold):
    """Least distance of the wave at each bit's clock edge from the threshold, on the bit's own side."""
    return eye_margin(wave_at(times, signal, instants), bits, threshold)


def phase_margins(times, signal, starts, bits, phase, threshold=0.0, aperture=1e-9, step=0.1e-9, span=10e-9):
    """Trial clock phases around a given one, and the worst bit's distance from the threshold at each.

    A bit's distance is taken on its own side of the threshold and is the
    least over the aperture after the clock edge, so a negative distance
    means that some bit is decided wrong at that phase.
    """
    starts, bits = np.asarray(starts, dtype=float), np.asarray(bits)
    if starts.shape != bits.shape or starts.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("one start time is needed for every bit, and bits must be 0 or 1")
    count = int(round(span / step))
    phases = phase + np.arange(-count, count + 1) * step
    after = np.linspace(0.0, aperture, int(round(aperture / step)) + 1)
    instants = starts[None, :, None] + phases[:, None, None] + after[None, None, :]
    side = np.where(bits == 1, 1.0, -1.0)
    distance = (wave_at(times, signal, instants) - threshold) * side[None, :, None]
    return phases, distance.min(axis=(1, 2))


def phase_window(phases, margins, phase):
    """Earliest and latest trial phase of the run of right decisions that holds the given phase.

    None when a bit is decided wrong at the given phase itself.
    """
    phases, margins = np.asarray(phases, dtype=float), np.asarray(margins, dtype=float)
    centre = int(np.argmin(np.abs(phases - phase)))
    if phases.shape != margins.shape or not np.isclose(phases[centre], phase, rtol=0, atol=1e-15):
        raise ValueError("the given phase is not one of the trial phases")
    if margins[centre] <= 0:
        return None
    early = late = centre
    while early > 0 and margins[early - 1] > 0:
        early -= 1
    while late < phases.size - 1 and margins[late + 1] > 0:
        late += 1
    return float(phases[early]), float(phases[late])
