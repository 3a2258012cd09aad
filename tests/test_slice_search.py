# ============================================================================
# test_slice_search.py         slicing code search on known transfers
# ============================================================================

import numpy as np
import pytest

from trim import procedure


def linear_dac(monkeypatch, zero_code, volts_per_code=-9e-3):
    """Dark latch input that falls 9 mV a code and crosses 0 V at zero_code."""
    def sweep(vdd, eq_code, codes, light=0.0):
        return np.array([(code - zero_code) * volts_per_code for code in codes])
    monkeypatch.setattr(procedure, "slice_sweep", sweep)


@pytest.mark.parametrize("zero_code", [40, 59, 60, 75])
def test_search_returns_the_crossing(monkeypatch, zero_code):
    linear_dac(monkeypatch, zero_code)
    code, level = procedure.search_slice(1.8, 13, 0.1e-6, 59)
    assert code == zero_code
    assert level == pytest.approx(0.0)


def test_search_ending_on_code_0_fails(monkeypatch):
    linear_dac(monkeypatch, 0.4)
    with pytest.raises(procedure.TrimError, match="code 0"):
        procedure.search_slice(1.8, 13, 0.1e-6, 10)


def test_search_ending_on_code_255_fails(monkeypatch):
    linear_dac(monkeypatch, 254.6)
    with pytest.raises(procedure.TrimError, match="code 255"):
        procedure.search_slice(1.8, 13, 0.1e-6, 250)


def test_target_outside_window_fails(monkeypatch):
    linear_dac(monkeypatch, 120)
    with pytest.raises(procedure.TrimError, match="outside"):
        procedure.search_slice(1.8, 13, 0.1e-6, 59)


def test_rising_transfer_fails(monkeypatch):
    linear_dac(monkeypatch, 59, volts_per_code=9e-3)
    with pytest.raises(procedure.TrimError, match="fall"):
        procedure.search_slice(1.8, 13, 0.1e-6, 59)
