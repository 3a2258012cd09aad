# ============================================================================
# waves.py                     edges of sampled waveforms
# ============================================================================

import numpy as np


def _wave(times, wave):
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if times.shape != wave.shape or times.size < 2 or not np.all(np.isfinite(wave)):
        raise ValueError("wave is missing, garbled or not finite")
    if np.any(np.diff(times) < 0):
        raise ValueError("times must not fall")
    return times, wave


def falling_edge(times, wave, level, after=0.0):
    """First time after a given one at which a wave falls through a level, or None."""
    times, wave = _wave(times, wave)
    above = wave >= level
    crossings = np.nonzero(above[:-1] & ~above[1:] & (times[1:] > after))[0]
    if crossings.size == 0:
        return None
    k = crossings[0]
    return float(np.interp(level, [wave[k + 1], wave[k]], [times[k + 1], times[k]]))


def mean_over(times, wave, start, stop):
    """Time average of a wave from start to stop, by the trapezoid rule on its own points."""
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if times.shape != wave.shape or not np.all(np.isfinite(wave)):
        raise ValueError("wave is missing, garbled or not finite")
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError("averaging window outside the wave")
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    values = np.interp(grid, times, wave)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def rising_edges(times, wave, level):
    """Every time at which a wave rises through a level, interpolated between its points."""
    times, wave = _wave(times, wave)
    below = wave < level
    crossings = np.nonzero(below[:-1] & ~below[1:])[0]
    return np.array([np.interp(level, [wave[k], wave[k + 1]], [times[k], times[k + 1]]) for k in crossings])


def nearest_edges(edges, wanted, tolerance):
    """The edge nearest each wanted instant; every instant must have one within the tolerance."""
    edges = np.asarray(edges, dtype=float)
    wanted = np.asarray(wanted, dtype=float)
    if edges.size == 0:
        raise ValueError("no edges")
    index = np.clip(np.searchsorted(edges, wanted), 1, edges.size - 1)
    before, after = edges[index - 1], edges[index]
    chosen = np.where(np.abs(wanted - before) <= np.abs(after - wanted), before, after)
    if np.any(np.abs(chosen - wanted) > tolerance):
        raise ValueError("an instant has no edge within the tolerance")
    return chosen
