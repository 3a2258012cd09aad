# ============================================================================
# test_model_fit.py            model fits on responses with known elements
# ============================================================================

import numpy as np
import pytest

from model import fit

FREQUENCY = np.geomspace(10e3, 100e6, 120)
S = 2j * np.pi * FREQUENCY

R1, C1, R2, CEQ = 55e3, 0.94e-12, 3.3e3, 0.89e-12
GM, GO, CPRE = 4.7e-3, 0.35e-3, 76e-15
RR, CSHUNT, CGD = 40e3, 1.157e-12, 13e-15


def divider():
    z1 = R1 / (1 + S * R1 * C1)
    z2 = R2 / (1 + S * R2 * CEQ)
    return z2 / (z1 + z2), 1 / (z1 + z2)


def test_equalizer_elements_come_back():
    transfer, _ = divider()
    result = fit.equalizer(FREQUENCY, transfer, C1)
    assert result.r1 == pytest.approx(R1, rel=1e-6)
    assert result.r2 == pytest.approx(R2, rel=1e-6)
    assert result.ceq == pytest.approx(CEQ, rel=1e-6)


def test_equalizer_scales_with_the_given_capacitor():
    transfer, _ = divider()
    result = fit.equalizer(FREQUENCY, transfer, C1 / 2)
    assert result.r1 == pytest.approx(2 * R1, rel=1e-6)


def test_preamp_and_input_node_come_back():
    _, load = divider()
    gain = -GM / (GO + S * CPRE + load)
    amp = fit.preamp(FREQUENCY, gain, load)
    assert (amp.gm, amp.go, amp.cpre) == pytest.approx((GM, GO, CPRE), rel=1e-6)
    impedance = -1 / (1 / RR + S * CSHUNT + S * CGD * (1 - gain))
    node = fit.input_node(FREQUENCY, impedance, gain)
    assert (node.rr, node.capacitance, node.cgd) == pytest.approx((RR, CSHUNT, CGD), rel=1e-6)


def test_impedance_of_the_wrong_sign_fails():
    _, load = divider()
    gain = -GM / (GO + S * CPRE + load)
    impedance = 1 / (1 / RR + S * CSHUNT + S * CGD * (1 - gain))
    with pytest.raises(fit.FitError):
        fit.input_node(FREQUENCY, impedance, gain)


def test_rational_finds_a_right_half_plane_zero():
    response = 14.7 * (1 + S / (2 * np.pi * 24e6)) * (1 - S / (2 * np.pi * 1.1e9)) / (
        (1 + S / (2 * np.pi * 45e6)) * (1 + S / (2 * np.pi * 140e6)) * (1 + S / (2 * np.pi * 420e6)))
    result = fit.rational(FREQUENCY, response, 2, 3)
    assert result.gain == pytest.approx(14.7, rel=1e-6)
    assert result.zeros_hz == pytest.approx([-1.1e9, 24e6], rel=1e-4)
    assert result.poles_hz == pytest.approx([45e6, 140e6, 420e6], rel=1e-4)
    assert result.error < 1e-6


def test_reference_share_and_corner():
    cf, cx, rf = 20e-12, 0.43e-12, 70e3
    ratio = S * rf * cx / (1 + S * rf * (cf + cx))
    result = fit.reference(FREQUENCY, ratio, cf)
    assert result.cx == pytest.approx(cx, rel=0.01)
    assert result.rf == pytest.approx(rf, rel=0.02)


def test_polynomial_of_a_known_curve():
    drop = np.linspace(-0.064, 0.004, 40)
    change = -12.7 * drop + 1.5 * drop**2 + 560 * drop**3
    coefficients, error = fit.polynomial(drop, change, degree=3)
    assert coefficients == pytest.approx([-12.7, 1.5, 560], rel=1e-6)
    assert error < 1e-9


def test_limiter_of_a_known_tanh():
    difference = np.linspace(-0.004, 0.04, 60)
    output = 0.9 * np.tanh(14.8 * (difference - 0.0002) / 0.9)
    result = fit.limiter(difference, output, limits=np.array([0.5, 0.9, 2.0]))
    assert (result.gain, result.offset, result.limit) == pytest.approx((14.8, 0.0002, 0.9), rel=1e-6)


def test_garbled_responses_fail():
    transfer, _ = divider()
    broken = transfer.copy()
    broken[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.equalizer(FREQUENCY, broken, C1)
    with pytest.raises(fit.FitError):
        fit.equalizer(FREQUENCY[:-1], transfer, C1)
    with pytest.raises(fit.FitError):
        fit.equalizer(FREQUENCY[::-1], transfer, C1)
    with pytest.raises(fit.FitError):
        fit.polynomial([0.0, 0.01], [0.0, -0.1])
