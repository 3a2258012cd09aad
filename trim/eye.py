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
