# ============================================================================
# test_waves.py                edges of known waveforms
# ============================================================================

import numpy as np
import pytest

from trim import waves

TIMES = np.linspace(0, 10e-6, 10001)


def pulse(rise, fall):
    return np.where((TIMES >= rise) & (TIMES < fall), 1.8, 0.0) + 0.0 * TIMES


def test_falling_edge_of_a_ramp():
    ramp = np.clip(1.8 - (TIMES - 2e-6) * 1.8e6, 0, 1.8)
    assert waves.falling_edge(TIMES, ramp, 0.9) == pytest.approx(2.5e-6)


def test_rising_edge_is_not_taken():
    edge = waves.falling_edge(TIMES, pulse(1e-6, 3e-6), 0.9)
    assert edge == pytest.approx(3e-6, abs=2e-9)


def test_edge_before_the_start_time_is_skipped():
    wave = pulse(0, 1e-6) + pulse(2e-6, 4e-6)
    assert waves.falling_edge(TIMES, wave, 0.9, after=1.5e-6) == pytest.approx(4e-6, abs=2e-9)
    assert waves.falling_edge(TIMES, wave, 0.9) == pytest.approx(1e-6, abs=2e-9)


def test_no_fall_gives_none():
    assert waves.falling_edge(TIMES, pulse(1e-6, 20e-6), 0.9) is None


def test_garbled_wave_fails():
    wave = pulse(1e-6, 3e-6)
    wave[10] = np.nan
    with pytest.raises(ValueError):
        waves.falling_edge(TIMES, wave, 0.9)
    with pytest.raises(ValueError):
        waves.falling_edge(TIMES[:-1], pulse(1e-6, 3e-6), 0.9)
