# ============================================================================
# test_threshold.py            slicing threshold for both amplitudes
# ============================================================================

import numpy as np
import pytest

from trim import harness, procedure


def held_signal(pattern, levels):
    """A signal that holds levels[k] over the whole of bit k, on a 0.1 ns grid."""
    times = np.arange(0.0, pattern.stop, 0.1e-9)
    index = np.floor((times - pattern.data_start) / harness.BIT_TIME).astype(int)
    values = np.where((index >= 0) & (index < levels.size), levels[np.clip(index, 0, levels.size - 1)], 0.0)
    return times, values


def levels_for(pattern, dark, low_one, high_zero):
    """Ones at 0.2 uA near 150 mV, at 1 uA near 600 mV; one weak one and one strong zero."""
    levels = np.full(pattern.bits.size, dark)
    small, large = pattern.section("prbs_0u2"), pattern.section("prbs_1u")
    for section, one, zero in ((small, 0.15, dark), (large, 0.6, dark)):
        part = slice(section.first, section.first + section.bits.size)
        levels[part] = np.where(section.bits == 1, one, zero)
    levels[small.first + int(np.nonzero(small.bits == 1)[0][3])] = low_one
    levels[large.first + int(np.nonzero(large.bits == 0)[0][5])] = high_zero
    return levels


def set_isolated(pattern, levels, dark, pulse):
    iso = pattern.section("iso_0u2")
    levels[iso.first] = dark + pulse
    return levels


def test_midway_between_weak_one_and_strong_zero():
    pattern = procedure.standard_pattern()
    levels = set_isolated(pattern, levels_for(pattern, 0.010, 0.110, 0.050), 0.010, 0.160)
    times, signal = held_signal(pattern, levels)
    # a weak one at 110 mV and a strong zero at 50 mV: threshold 80 mV, window 60 of 160 mV
    window = procedure.window_levels(times, signal, pattern, 10e-9)
    assert window.dark == pytest.approx(0.010)
    assert window.pulse == pytest.approx(0.160)
    assert window.threshold == pytest.approx(0.080)
    assert window.percent == pytest.approx(37.5)


def test_order_of_extremes_does_not_matter():
    pattern = procedure.standard_pattern()
    levels = set_isolated(pattern, levels_for(pattern, 0.0, 0.110, 0.050), 0.0, 0.200)
    small = pattern.section("prbs_0u2")
    levels[small.first + int(np.nonzero(small.bits == 1)[0][-1])] = 0.100
    times, signal = held_signal(pattern, levels)
    # the weaker one, 100 mV, wins wherever it stands
    window = procedure.window_levels(times, signal, pattern, 10e-9)
    assert window.lowest_one == pytest.approx(0.100)
    assert window.threshold == pytest.approx(0.075)


def test_overlapping_amplitudes_give_a_negative_window():
    pattern = procedure.standard_pattern()
    levels = set_isolated(pattern, levels_for(pattern, 0.0, 0.040, 0.060), 0.0, 0.200)
    times, signal = held_signal(pattern, levels)
    window = procedure.window_levels(times, signal, pattern, 10e-9)
    assert window.percent == pytest.approx(-10.0)
    assert window.threshold == pytest.approx(0.050)


def test_pulse_below_dark_fails():
    pattern = procedure.standard_pattern()
    levels = set_isolated(pattern, levels_for(pattern, 0.0, 0.110, 0.050), 0.0, -0.020)
    times, signal = held_signal(pattern, levels)
    with pytest.raises(procedure.TrimError, match="does not rise"):
        procedure.window_levels(times, signal, pattern, 10e-9)
