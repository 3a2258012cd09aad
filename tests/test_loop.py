# ============================================================================
# test_loop.py                 return ratio and phase margin on known loops
# ============================================================================

import numpy as np
import pytest

from trim import loop

FREQUENCY = np.logspace(3, 9, 601)


def probe_runs(gm, za, rc, yb):
    """Both Tian runs of a transconductor into za, fed back through rc onto a load yb.

    The probe sits between rc (its driving side) and the load; its loop gain
    is gm za / (1 + rc yb).
    """
    common = 1 + gm * za + rc * yb
    vb_v = -1 / common
    vx, ix = vb_v + 1, yb * vb_v
    vb_i = rc / common
    vy, iy = vb_i, yb * vb_i
    return vx, ix, vy, iy


def test_return_ratio_of_a_known_loop():
    s = 2j * np.pi * FREQUENCY
    za = 100e3 / (1 + s * 100e3 * 1e-12)
    yb = s * 1e-12
    ratio = loop.return_ratio(*probe_runs(1e-3, za, 1e3, yb))
    assert np.allclose(ratio, 1e-3 * za / (1 + 1e3 * yb))


def two_pole(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / (1 + s / (2 * np.pi * first)) / (1 + s / (2 * np.pi * second))


def test_phase_margin_of_two_poles():
    # 1000 with poles at 10 kHz and 10 MHz crosses unity near 7.86 MHz with 51.8 degrees
    margin, crossing = loop.phase_margin(FREQUENCY, two_pole(1000, 1e4, 1e7))
    assert crossing == pytest.approx(7.86e6, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_closer_second_pole_gives_less_margin():
    wide = loop.phase_margin(FREQUENCY, two_pole(1000, 1e4, 1e7))[0]
    close = loop.phase_margin(FREQUENCY, two_pole(1000, 1e4, 2e6))[0]
    assert close < wide - 15


def test_positive_feedback_fails():
    with pytest.raises(ValueError, match="positive feedback"):
        loop.phase_margin(FREQUENCY, -two_pole(1000, 1e4, 1e7))


@pytest.mark.parametrize("ratio", [two_pole(0.5, 1e4, 1e7), two_pole(1e9, 1e1, 1e2) * 1e12])
def test_loop_without_a_crossing_fails(ratio):
    with pytest.raises(ValueError):
        loop.phase_margin(FREQUENCY, ratio)


def test_garbled_loop_gain_fails():
    ratio = two_pole(1000, 1e4, 1e7)
    ratio[100] = np.nan
    with pytest.raises(ValueError, match="garbled"):
        loop.phase_margin(FREQUENCY, ratio)
    with pytest.raises(ValueError, match="garbled"):
        loop.phase_margin(FREQUENCY, ratio[:-1])
