# ============================================================================
# test_slice_search.py         slicing code search on known transfers
# ============================================================================

import numpy as np
import pytest

from trim import procedure

LSB_VOLTS = 4e-3


class Macro:
    """Dark test output that falls LSB_VOLTS a code from dark_mv at code 48, and a latch with an offset.

    The dark levels sit half a code off the latch's decision level, so that the
    flip gives the offset exactly.
    """

    def __init__(self, dark_mv=2.0, offset_mv=0.0, steps=None):
        self.dark = dark_mv * 1e-3
        self.offset = offset_mv * 1e-3
        self.steps = steps or {}
        self.runs = []

    def level(self, code):
        back = sum(size for carry, size in self.steps.items() if code >= carry)
        return self.dark - (code - procedure.SLICE_ZERO - back) * LSB_VOLTS

    def run(self, vdd, eq_code, code, clocked):
        self.runs.append(code)
        level = self.level(code)
        return level, (int(level > self.offset) if clocked else None)


def window(threshold_mv, pulse_mv=100.0):
    threshold = threshold_mv * 1e-3
    return procedure.Window(dark=0.0, pulse=pulse_mv * 1e-3, lowest_one=threshold + 0.02,
                            highest_zero=threshold - 0.02)


def search(monkeypatch, macro, threshold_mv):
    monkeypatch.setattr(procedure, "dark_run", macro.run)
    return procedure.slicing_code(1.8, 13, window(threshold_mv))


def test_threshold_counted_from_the_centre_level(monkeypatch):
    # centre code 59 sits at -42 mV; a threshold 38 mV above it needs -38 mV in the dark, code 58
    macro = Macro()
    code, flip, offset, error = search(monkeypatch, macro, -4.0)
    assert code == procedure.SLICE_ZERO + 10
    assert flip == procedure.SLICE_ZERO + 1
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offset_mv, shift", [(8.0, -2), (-12.0, 3)])
def test_latch_offset_moves_the_code(monkeypatch, offset_mv, shift):
    plain = search(monkeypatch, Macro(), -4.0)[0]
    code, _, offset, _ = search(monkeypatch, Macro(offset_mv=offset_mv), -4.0)
    assert code == plain + shift
    assert offset == pytest.approx(offset_mv * 1e-3)


def test_dc_gain_unlike_pulse_gain(monkeypatch):
    """The code follows the transient's midpoint, whatever the DC gain of the main channel.

    The front end's DC gain here is 15% under its pulse gain. Placing the
    threshold as DC light of the midpoint's current would land 2 codes off.
    """
    pulse_mv, threshold_mv = 100.0, 60.0
    macro = Macro(dark_mv=22.0)
    centre = macro.level(procedure.CENTRE_CODE)
    monkeypatch.setattr(procedure, "dark_run", macro.run)
    placed = procedure.slicing_code(1.8, 13, procedure.Window(centre, pulse_mv * 1e-3,
                                                             (threshold_mv + 20) * 1e-3,
                                                             (threshold_mv - 20) * 1e-3))[0]
    # the latch input at the placed code crosses zero at the midpoint
    assert macro.level(placed) == pytest.approx(centre - threshold_mv * 1e-3)
    # DC light of the midpoint's current, through 0.85 of the pulse gain
    light = (threshold_mv * 1e-3 - centre) * 0.85
    by_light = min(range(40, 120), key=lambda c: abs(macro.level(c) + light))
    assert abs(by_light - placed) >= 2


def test_step_back_at_a_carry_does_not_stop_the_search(monkeypatch):
    macro = Macro(steps={64: 1.6})
    code, _, _, error = search(monkeypatch, macro, -4.0)
    assert abs(error) <= LSB_VOLTS
    assert set(range(code - procedure.READ_SIDE, code + procedure.READ_SIDE + 1)) <= set(macro.runs)


def test_placed_code_on_code_255_fails():
    levels = {code: -(code - 250) * LSB_VOLTS for code in range(250, 256)}
    with pytest.raises(procedure.TrimError, match="code 255"):
        procedure.placed_code(levels, -5 * LSB_VOLTS)


def test_placed_code_on_code_0_fails():
    levels = {code: -(code - 2) * LSB_VOLTS for code in range(0, 5)}
    with pytest.raises(procedure.TrimError, match="code 0"):
        procedure.placed_code(levels, 2 * LSB_VOLTS)


def test_wanted_level_outside_the_codes_read_fails():
    levels = {code: -code * LSB_VOLTS for code in range(60, 66)}
    with pytest.raises(procedure.TrimError, match="outside"):
        procedure.placed_code(levels, -0.5)


def test_rising_transfer_fails(monkeypatch):
    levels = {code: code * LSB_VOLTS for code in range(60, 66)}
    with pytest.raises(procedure.TrimError, match="fall"):
        procedure.placed_code(levels, 62 * LSB_VOLTS)
    macro = Macro()
    macro.level = lambda code: code * LSB_VOLTS
    with pytest.raises(procedure.TrimError, match="fall"):
        search(monkeypatch, macro, -4.0)


def test_skipped_code_fails():
    levels = {60: 0.01, 61: 0.0, 63: -0.01}
    with pytest.raises(procedure.TrimError, match="skipped"):
        procedure.placed_code(levels, 0.0)


@pytest.mark.parametrize("decisions, flip", [
    ({46: 1, 47: 1, 48: 0, 49: 0}, 48),
    ({50: 1, 51: 0}, 51),
])
def test_flip_code(decisions, flip):
    assert procedure.flip_code(decisions) == flip


@pytest.mark.parametrize("decisions", [{46: 1, 47: 1}, {46: 0, 47: 0}, {46: 0, 47: 1}, {254: 1, 255: 0}])
def test_no_flip_fails(decisions):
    with pytest.raises(procedure.TrimError):
        procedure.flip_code(decisions)


def test_latch_that_never_flips_fails(monkeypatch):
    macro = Macro(offset_mv=-900.0)
    with pytest.raises(procedure.TrimError, match="no crossing|end codes"):
        search(monkeypatch, macro, -4.0)
