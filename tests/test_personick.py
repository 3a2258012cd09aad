# ============================================================================
# test_personick.py            effective noise current checks
# ============================================================================

import math

import numpy as np
import pytest

from trim import personick


def test_goell_channel_case():
    # 6.4 mS, 6.7 pF, gamma 2/3, I3 0.036 at 50 Mb/s and 300 K
    value = personick.channel_term(6.4e-3, 6.7e-12, 2 / 3, 0.036, 50e6, kelvin=300.0)
    assert value == pytest.approx(3.71e-9, rel=0.02)


def test_channel_case_catches_factor_of_two():
    value = personick.channel_term(6.4e-3 / 2, 6.7e-12, 2 / 3, 0.036, 50e6)
    assert value > 3.71e-9 * 1.3


def test_weight_matches_stated_integrals():
    assert personick.integral(0) == pytest.approx(personick.I2, rel=0.01)
    assert personick.integral(2) == pytest.approx(personick.I3, rel=0.01)


def test_white_and_f2_density():
    frequency = np.logspace(4, 8, 300)
    white, rising = 1e-25, 3e-41
    density = white + rising * frequency**2
    expected = math.sqrt(white * 0.562 * 50e6 + rising * 0.0868 * 50e6**3)
    assert personick.effective_current(frequency, density, 50e6) == pytest.approx(expected, rel=1e-3)


def test_terms_are_not_swapped():
    frequency = np.logspace(4, 8, 300)
    only_white = personick.effective_current(frequency, 1e-24 + 0 * frequency, 50e6)
    assert only_white == pytest.approx(math.sqrt(1e-24 * 0.562 * 50e6), rel=1e-3)
    only_rising = personick.effective_current(frequency, 1e-40 * frequency**2, 50e6)
    assert only_rising == pytest.approx(math.sqrt(1e-40 * 0.0868 * 50e6**3), rel=1e-3)


def test_direct_integral_agrees():
    frequency = np.logspace(4, 8, 300)
    density = 2e-25 + 5e-41 * frequency**2
    fitted = personick.effective_current(frequency, density, 50e6)
    assert personick.direct_current(frequency, density, 50e6) == pytest.approx(fitted, rel=0.01)


@pytest.mark.parametrize("frequency, density", [
    (np.logspace(4, 8, 300), np.full(299, 1e-25)),
    (np.logspace(4, 8, 300), np.full(300, np.nan)),
    (np.logspace(6.5, 8, 300), np.full(300, 1e-25)),
    (np.logspace(4, 7, 300), np.full(300, 1e-25)),
    (np.array([]), np.array([])),
    (np.logspace(4, 8, 300), np.full(300, -1e-25)),
])
def test_garbled_density_fails(frequency, density):
    with pytest.raises(ValueError):
        personick.effective_current(frequency, density, 50e6)


def test_silent_density_fails():
    frequency = np.logspace(4, 8, 300)
    with pytest.raises(ValueError):
        personick.effective_current(frequency, np.zeros(300), 50e6)
