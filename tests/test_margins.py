# ============================================================================
# test_margins.py              margins against the latch's trip point
# ============================================================================

import numpy as np
import pytest

from trim import eye, harness, procedure, receive

TRIP = -0.012


def held_wave(levels, start=0.0):
    """A wave that holds levels[k] over the whole of bit k, on a 0.05 ns grid, with a dark bit either side."""
    times = np.arange(start - harness.BIT_TIME, start + (len(levels) + 1) * harness.BIT_TIME, 0.05e-9)
    index = np.floor((times - start) / harness.BIT_TIME).astype(int)
    inside = (index >= 0) & (index < len(levels))
    return times, np.where(inside, np.take(levels, np.clip(index, 0, len(levels) - 1)), TRIP - 0.02)


# ----------------------------------------------------------------------------
# Edge margin
# ----------------------------------------------------------------------------

def test_edge_margin_known_answer_away_from_zero():
    bits = np.array([0, 1, 1, 0, 1, 0])
    # ones 7 mV and zeros 4 mV or more from a trip point at -12 mV
    levels = np.array([-0.020, -0.003, -0.005, -0.016, 0.010, -0.030])
    times, signal = held_wave(levels)
    edges = harness.sample_times(0.0, bits.size, 10e-9)
    assert eye.edge_margin(times, signal, edges, bits, TRIP) == pytest.approx(0.004, abs=1e-9)
    # taken against 0 V, the ones would be wrong
    assert eye.edge_margin(times, signal, edges, bits, 0.0) == pytest.approx(-0.005, abs=1e-9)
    assert eye.edge_margin(times, -signal, edges, bits, TRIP) < 0


def test_edge_margin_reads_the_wave_at_the_edge():
    bits = np.array([1, 0, 1, 0])
    edges = harness.sample_times(0.0, bits.size, 10e-9)
    times, signal = held_wave(np.where(bits == 1, 0.010, -0.030))
    # a single point at the trip level 0.5 ns ahead of every edge
    for edge in edges:
        signal[np.argmin(np.abs(times - edge + 0.5e-9))] = TRIP
    assert eye.edge_margin(times, signal, edges, bits, TRIP) == pytest.approx(0.018, abs=1e-9)


@pytest.mark.parametrize("weak", [1, 4])
def test_edge_margin_takes_the_weakest_bit_in_either_order(weak):
    bits = np.array([1, 1, 0, 0, 1, 0])
    levels = np.array([0.010, 0.010, -0.030, -0.030, 0.010, -0.030])
    levels[weak] = TRIP + 0.0015 if bits[weak] == 1 else TRIP - 0.0015
    levels[5 - weak] = TRIP - 0.006 if bits[5 - weak] == 0 else TRIP + 0.006
    times, signal = held_wave(levels)
    edges = harness.sample_times(0.0, bits.size, 10e-9)
    assert eye.edge_margin(times, signal, edges, bits, TRIP) == pytest.approx(0.0015, abs=1e-9)


def test_edge_margin_refuses_garbled_or_short_waves():
    bits = np.array([0, 1, 0, 1])
    times, signal = held_wave(np.array([-0.03, 0.01, -0.03, 0.01]))
    edges = harness.sample_times(0.0, bits.size, 10e-9)
    with pytest.raises(ValueError):
        eye.edge_margin(times, signal[:-1], edges, bits, TRIP)
    with pytest.raises(ValueError):
        eye.edge_margin(times, np.where(times > 30e-9, np.nan, signal), edges, bits, TRIP)
    with pytest.raises(ValueError):
        eye.edge_margin(times[:0], signal[:0], edges, bits, TRIP)
    with pytest.raises(ValueError):
        eye.edge_margin(times, signal, edges + 40e-9, bits, TRIP)
    with pytest.raises(ValueError):
        eye.edge_margin(times, signal, edges[:3], bits, TRIP)
    with pytest.raises(ValueError):
        eye.edge_margin(times[::-1], signal, edges, bits, TRIP)


# ----------------------------------------------------------------------------
# Aperture margin
# ----------------------------------------------------------------------------

def test_aperture_margin_against_the_trip_point():
    bits = np.array([0, 1, 0, 1, 1, 0])
    levels = np.array([-0.020, -0.005, -0.030, 0.004, 0.000, -0.015])
    times, signal = held_wave(levels)
    starts = harness.sample_times(0.0, bits.size, 0.0)
    phases, margins = eye.phase_margins(times, signal, starts, bits, 10e-9, TRIP, step=0.5e-9, span=5e-9)
    assert margins[phases.size // 2] == pytest.approx(0.003, abs=1e-9)
    phases, margins = eye.phase_margins(times, signal, starts, bits, 10e-9, 0.0, step=0.5e-9, span=5e-9)
    assert margins[phases.size // 2] == pytest.approx(-0.005, abs=1e-9)


# ----------------------------------------------------------------------------
# Kick before the clock edge
# ----------------------------------------------------------------------------

def test_runs_are_compared_bit_for_bit_at_their_own_start():
    clocked = procedure.standard_pattern()
    quiet = procedure.standard_pattern(procedure.CONFIRM_START)
    levels = np.where(clocked.bits == 1, 0.010, -0.030)
    times, signal = held_wave(levels, clocked.data_start)
    kicked = levels.copy()
    kicked[clocked.section("prbs_1u").first + 5] += 0.0025
    quiet_times, quiet_signal = held_wave(kicked, quiet.data_start)
    change, section = receive.largest_change(receive.before_edge(clocked, times, signal),
                                             receive.before_edge(quiet, quiet_times, quiet_signal))
    assert change == pytest.approx(0.0025, abs=1e-9)
    assert section == "prbs_1u"


def test_runs_of_different_patterns_are_refused():
    pattern = procedure.standard_pattern()
    times, signal = held_wave(np.where(pattern.bits == 1, 0.010, -0.030), pattern.data_start)
    samples = receive.before_edge(pattern, times, signal)
    shorter = dict(samples, tail=samples["tail"][:-1])
    with pytest.raises(ValueError):
        receive.largest_change(samples, shorter)
    with pytest.raises(ValueError):
        receive.largest_change(samples, {name: samples[name] for name in reversed(samples)})
    with pytest.raises(ValueError):
        receive.before_edge(pattern, times[: times.size // 2], signal[: times.size // 2])
