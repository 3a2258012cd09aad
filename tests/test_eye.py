# ============================================================================
# test_eye.py                  eye opening and bit comparison checks
# ============================================================================

import numpy as np
import pytest

from trim import eye


def test_prbs7_period_and_weight():
    bits = eye.prbs7(254)
    assert bits[:127].sum() == 64
    assert np.array_equal(bits[:127], bits[127:])


def test_prbs7_longest_runs():
    text = "".join(map(str, eye.prbs7(254)))
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text


def test_eye_known_answer():
    bits = np.array([0, 1, 0, 1, 1, 0])
    values = np.array([0.1, 0.9, 0.0, 0.8, 1.0, 0.2])
    # lowest one 0.8, highest zero 0.2, pulse 1.0 over a baseline of 0
    assert eye.eye_opening(values, bits, 1.0, 0.0) == pytest.approx(60.0)
    assert eye.eye_opening(values, bits, 2.0, 0.0) == pytest.approx(30.0)


def test_eye_worst_is_picked_in_both_orders():
    bits = np.array([1, 1, 0, 0])
    first = eye.eye_opening(np.array([0.7, 0.9, 0.1, 0.3]), bits, 1.0, 0.0)
    second = eye.eye_opening(np.array([0.9, 0.7, 0.3, 0.1]), bits, 1.0, 0.0)
    assert first == pytest.approx(40.0) and second == pytest.approx(40.0)


def test_swapped_sign_closes_eye():
    bits = np.array([0, 1, 0, 1])
    values = np.array([0.1, 0.9, 0.1, 0.9])
    assert eye.eye_opening(-values, bits, 1.0, 0.0) < 0
    with pytest.raises(ValueError):
        eye.eye_opening(values, bits, -1.0, 0.0)


def test_margin_in_both_orders():
    bits = np.array([1, 0, 1, 0])
    assert eye.eye_margin(np.array([0.5, -0.2, 0.3, -0.4]), bits) == pytest.approx(0.2)
    assert eye.eye_margin(np.array([0.3, -0.4, 0.5, -0.2]), bits) == pytest.approx(0.2)
    assert eye.eye_margin(np.array([0.3, 0.1, 0.5, -0.2]), bits) == pytest.approx(-0.1)


def test_bit_errors_known_answer():
    sent = eye.prbs7(127)
    received = sent.copy()
    received[[3, 50, 100]] ^= 1
    assert eye.bit_errors(received, sent) == 3
    assert eye.bit_errors(1 - sent, sent) == 127
    assert eye.bit_errors(np.roll(sent, 1), sent) > 40


def test_logic_levels_refuse_midrail():
    bits = eye.logic_levels([0.0, 1.8, 0.9, 1.7], 1.8)
    assert list(bits) == [0, 1, -1, 1]
    assert eye.bit_errors(bits, np.array([0, 1, 0, 1])) == 1
    assert eye.bit_errors(bits, np.array([0, 1, 1, 1])) == 1
    with pytest.raises(ValueError):
        eye.bit_errors(np.array([0, 2]), np.array([0, 1]))


@pytest.mark.parametrize("values, bits", [
    ([], []),
    ([0.1, 0.2], [1]),
    ([0.1, np.nan], [1, 0]),
    ([0.1, 0.2], [1, 1]),
    ([0.1, 0.2], [1, 2]),
])
def test_garbled_eye_input_fails(values, bits):
    with pytest.raises(ValueError):
        eye.eye_opening(np.array(values, dtype=float), np.array(bits), 1.0, 0.0)


def square_signal(bits, start, lag, swing):
    """NRZ bits delayed by lag, with 2 ns linear edges, sampled every 0.1 ns."""
    times = np.arange(0.0, start + (len(bits) + 3) * 20e-9, 0.1e-9)
    index = np.floor((times - start - lag) / 20e-9).astype(int)
    level = np.where((index >= 0) & (index < len(bits)), np.take(bits, np.clip(index, 0, len(bits) - 1)), 0)
    kernel = np.ones(20) / 20
    return times, swing * np.convolve(level, kernel, mode="full")[: times.size]


def test_phase_window_known_answer():
    bits = eye.prbs7(127)
    times, signal = square_signal(bits, 100e-9, 7e-9, 1.0)
    starts = 100e-9 + np.arange(bits.size) * 20e-9
    # each bit crosses 0.5 at 8 ns and the next one at 28 ns after its start
    phases, margins = eye.phase_margins(times, signal, starts, bits, 17.5e-9, 0.5, aperture=1e-9)
    early, late = eye.phase_window(phases, margins, 17.5e-9)
    assert early == pytest.approx(8.1e-9, abs=0.15e-9)
    assert late == pytest.approx(26.9e-9, abs=0.15e-9)
    assert margins[np.argmin(np.abs(phases - 17.5e-9))] == pytest.approx(0.5, abs=1e-6)

    # a 2 ns aperture must end before the next crossing
    phases, margins = eye.phase_margins(times, signal, starts, bits, 17.5e-9, 0.5, aperture=2e-9)
    assert eye.phase_window(phases, margins, 17.5e-9)[1] == pytest.approx(25.9e-9, abs=0.15e-9)


def test_phase_window_inverted_signal_decides_nothing():
    bits = eye.prbs7(127)
    times, signal = square_signal(bits, 100e-9, 7e-9, 1.0)
    starts = 100e-9 + np.arange(bits.size) * 20e-9
    phases, margins = eye.phase_margins(times, 1.0 - signal, starts, bits, 17.5e-9, 0.5)
    assert eye.phase_window(phases, margins, 17.5e-9) is None
    assert np.all(margins < 0)


@pytest.mark.parametrize("weak", [2, 3])
def test_phase_margin_takes_the_weakest_bit_in_either_order(weak):
    bits = np.array([0, 1, 0, 1, 1, 0])
    starts = np.arange(bits.size) * 20e-9
    times = np.arange(-20e-9, 140e-9, 0.05e-9)
    index = np.clip(np.floor(times / 20e-9).astype(int), 0, bits.size - 1)
    levels = np.array([0.0, 1.0, 0.0, 1.0, 1.0, 0.0])
    levels[weak] = 0.3 if bits[weak] == 0 else 0.7
    signal = levels[index]
    phases, margins = eye.phase_margins(times, signal, starts, bits, 10e-9, 0.5, step=0.5e-9, span=5e-9)
    assert margins[phases.size // 2] == pytest.approx(0.2)


def test_phase_window_walks_to_the_first_wrong_phase():
    phases = np.arange(6) * 1e-9
    margins = np.array([-1.0, 1.0, 2.0, 3.0, -1.0, 4.0])
    assert eye.phase_window(phases, margins, 2e-9) == pytest.approx((1e-9, 3e-9))
    assert eye.phase_window(phases, margins, 5e-9) == pytest.approx((5e-9, 5e-9))
    assert eye.phase_window(phases, margins, 0.0) is None
    with pytest.raises(ValueError):
        eye.phase_window(phases, margins, 2.5e-9)


def test_phase_margins_refuse_garbled_or_short_waves():
    bits = np.array([0, 1, 0, 1])
    starts = np.arange(4) * 20e-9
    times = np.arange(0.0, 100e-9, 0.1e-9)
    signal = np.where(np.floor(times / 20e-9) % 2 == 1, 1.0, 0.0)
    with pytest.raises(ValueError):
        eye.phase_margins(times, np.where(times > 50e-9, np.nan, signal), starts, bits, 10e-9, 0.5)
    with pytest.raises(ValueError):
        eye.phase_margins(times, signal, starts, bits, 10e-9, 0.5, span=30e-9)
    with pytest.raises(ValueError):
        eye.phase_margins(times, signal, starts[:3], bits, 10e-9, 0.5)
