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


def test_mean_of_a_square_wave_over_whole_cycles():
    square = np.where((TIMES // 1e-6) % 2 == 0, 1.0, 0.0)
    assert waves.mean_over(TIMES, square, 2e-6, 6e-6) == pytest.approx(0.5, abs=1e-3)
    assert waves.mean_over(TIMES, square, 2e-6, 3e-6) == pytest.approx(1.0, abs=1e-3)


def test_mean_of_a_ramp_on_an_uneven_grid():
    times = np.sort(np.concatenate([TIMES, [1.2345e-6, 7.777e-6]]))
    assert waves.mean_over(times, times * 1e6, 1e-6, 3e-6) == pytest.approx(2.0)


def test_mean_outside_the_wave_fails():
    with pytest.raises(ValueError, match="outside"):
        waves.mean_over(TIMES, TIMES, 9e-6, 11e-6)
    with pytest.raises(ValueError, match="outside"):
        waves.mean_over(TIMES, TIMES, 3e-6, 2e-6)


def test_rising_edges_of_a_clock():
    clock = np.where((TIMES % 1e-6) >= 0.5e-6, 1.8, 0.0)
    edges = waves.rising_edges(TIMES, clock, 0.9)
    assert edges.size == 10
    assert edges[0] == pytest.approx(0.5e-6, abs=2e-9)
    assert np.allclose(np.diff(edges), 1e-6, atol=2e-9)


def test_falling_edges_are_not_rising_ones():
    edges = waves.rising_edges(TIMES, pulse(1e-6, 3e-6), 0.9)
    assert edges.size == 1
    assert edges[0] == pytest.approx(1e-6, abs=2e-9)


def test_nearest_edges_in_both_orders():
    edges = np.array([1.0, 2.0, 3.0])
    assert list(waves.nearest_edges(edges, [2.9, 1.1], 0.2)) == [3.0, 1.0]
    assert list(waves.nearest_edges(edges, [1.1, 2.9], 0.2)) == [1.0, 3.0]


def test_instant_with_no_edge_fails():
    with pytest.raises(ValueError):
        waves.nearest_edges(np.array([1.0, 2.0]), [1.5], 0.2)
    with pytest.raises(ValueError):
        waves.nearest_edges(np.array([]), [1.0], 0.2)


def test_nearest_of_a_single_edge():
    assert list(waves.nearest_edges(np.array([2.0]), [1.9, 2.1], 0.2)) == [2.0, 2.0]
