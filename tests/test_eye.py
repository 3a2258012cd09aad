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


def test_pick_delay_centres_the_eye():
    from trim import procedure
    bits = eye.prbs7(127)
    times, signal = square_signal(bits, 100e-9, 7e-9, 1.0)
    candidates = np.arange(2e-9, 38e-9, 0.25e-9)
    # transitions end 9 ns after each bit start, so the widest eye spans 9 to 27 ns
    delay = procedure.pick_delay(times, signal, [(bits, 100e-9, 1.0)], candidates, aperture=0.0)
    assert 9e-9 <= delay <= 27e-9
    # a 4 ns aperture must end before the next transition starts at 27 ns
    late = procedure.pick_delay(times, signal, [(bits, 100e-9, 1.0)], candidates, aperture=4e-9)
    assert late + 4e-9 <= 27e-9
