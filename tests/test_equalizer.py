# ============================================================================
# test_equalizer.py            equalizer code pick on known responses
# ============================================================================

import numpy as np
import pytest

from trim import equalizer

TAU_IN = 60e-9
FREQUENCY = np.logspace(4, np.log10(40e6), 241)


def responses(matched, tau_in=TAU_IN):
    """Thirty-two codes of a lead network, R1 from 0.55 to 1.55 of 54k, exact at the matched code."""
    omega = 2j * np.pi * FREQUENCY
    drive = 5.8e3
    capacitance = tau_in / (54e3 * (0.55 + matched / 31))
    rows = []
    for code in range(32):
        series = 54e3 * (0.55 + code / 31)
        tau_zero = series * capacitance
        # equalizer pole near 25 MHz, postamp pole at 80 MHz
        tau_pole = capacitance * series * drive / (series + drive)
        rows.append((1 + omega * tau_zero) / (1 + omega * tau_in) / (1 + omega * tau_pole)
                    / (1 + omega / (2 * np.pi * 80e6)) * drive / (series + drive))
    return np.array(rows)


@pytest.mark.parametrize("matched", [1, 5, 12, 16, 26, 30])
def test_pick_returns_matched_code(matched):
    assert equalizer.pick_code(FREQUENCY, responses(matched)) == matched


@pytest.mark.parametrize("error", [-5, -1, 1, 5])
def test_neighbours_with_known_zero_error(error):
    # the code matched to tau_in wins over codes whose zero is off by 1 and 5 codes
    matched = 15
    ripple = equalizer.flatness_db(FREQUENCY, responses(matched))
    assert ripple[matched] < ripple[matched + error]


def test_plain_flatness_would_overboost():
    rows = np.abs(responses(15))
    band = (FREQUENCY >= 100e3) & (FREQUENCY <= 25e6)
    decibels = 20 * np.log10(rows[:, band])
    plain = int(np.argmin(decibels.max(axis=1) - decibels.min(axis=1)))
    assert plain > 15
    assert equalizer.pick_code(FREQUENCY, rows) == 15


def test_rolloff_pole_is_found():
    omega = 2j * np.pi * FREQUENCY
    rows = np.array([1 / (1 + omega / (2 * np.pi * 30e6)) * k for k in (1.0, 2.0)])
    assert equalizer.common_pole(FREQUENCY, rows) == pytest.approx(30e6, rel=0.02)


@pytest.mark.parametrize("frequency, rows", [
    (FREQUENCY, np.ones((1, FREQUENCY.size))),
    (FREQUENCY, np.ones((4, FREQUENCY.size - 1))),
    (FREQUENCY[FREQUENCY < 10e6], np.ones((4, int((FREQUENCY < 10e6).sum())))),
    (FREQUENCY, np.full((4, FREQUENCY.size), np.nan)),
    (FREQUENCY, np.zeros((4, FREQUENCY.size))),
])
def test_garbled_responses_fail(frequency, rows):
    with pytest.raises(ValueError):
        equalizer.pick_code(frequency, rows)


def test_lead_lag_known_network():
    s = 2j * np.pi * FREQUENCY
    response = 0.06 * (1 + s * 59e-9) / (1 + s * 5.8e-9)
    tau_zero, tau_pole = equalizer.lead_lag(FREQUENCY, response)
    assert tau_zero == pytest.approx(59e-9, rel=1e-6)
    assert tau_pole == pytest.approx(5.8e-9, rel=1e-6)


def test_single_pole_known_node():
    s = 2j * np.pi * FREQUENCY
    assert equalizer.single_pole(FREQUENCY, 40e3 / (1 + s * 56e-9)) == pytest.approx(56e-9, rel=1e-6)
    with pytest.raises(ValueError):
        equalizer.single_pole(FREQUENCY, -40e3 / (1 + s * 56e-9))


def test_trim_range_figures():
    low, high, step = equalizer.trim_range(60e-9, [36e-9, 39e-9, 60e-9, 90e-9])
    assert (low, high, step) == (pytest.approx(60.0), pytest.approx(150.0), pytest.approx(50.0))
    # the largest step is found whichever way the codes run
    assert equalizer.trim_range(60e-9, [90e-9, 60e-9, 39e-9, 36e-9])[2] == pytest.approx(50.0)
    with pytest.raises(ValueError):
        equalizer.trim_range(60e-9, [36e-9])
