# ============================================================================
# test_ac_sweep.py             equalizer AC sweep and its per-code fallback
# ============================================================================

import numpy as np
import pytest

from trim import procedure, spice

FREQUENCY = np.logspace(4, 8, 81)


class Session:
    """Stands in for ngspice: writes each code's response, or fails a session of many codes."""

    def __init__(self, folder, fail_sweep):
        self.folder = folder
        self.fail_sweep = fail_sweep
        self.runs = []

    def small_signal(self, name, title, vdd, eq_code, slice_code, control, test=False):
        codes = [int(line.split("ac_")[1].split(".")[0]) for line in control if line.startswith("wrdata")]
        self.runs.append((name, eq_code, codes))
        for code in codes:
            gain = 1e5 * (1 + code)
            rows = np.column_stack([FREQUENCY, np.full(FREQUENCY.size, gain), FREQUENCY, np.zeros(FREQUENCY.size)])
            np.savetxt(self.folder / f"ac_{code}.txt", rows)
        if self.fail_sweep and len(codes) > 1:
            raise spice.SimulationError(f"{name}: ngspice failed: Note: Transient op started")


@pytest.fixture
def session(tmp_path, monkeypatch):
    def make(fail_sweep):
        fake = Session(tmp_path, fail_sweep)
        monkeypatch.setattr(procedure, "small_signal", fake.small_signal)
        monkeypatch.setattr(spice, "environment", lambda: (None, None, tmp_path))
        return fake
    return make


def test_one_session_for_all_codes(session):
    fake = session(False)
    frequency, responses = procedure.ac_sweep(1.8)
    assert [run[0] for run in fake.runs] == ["trim_ac"]
    assert responses.shape == (32, FREQUENCY.size)
    assert np.abs(responses[31][0]) == pytest.approx(3.2e6)


def test_fallback_runs_every_code_from_its_own_point(session):
    fake = session(True)
    frequency, responses = procedure.ac_sweep(1.8)
    singles = fake.runs[1:]
    assert [run[2] for run in singles] == [[code] for code in range(32)]
    assert [run[1] for run in singles] == list(range(32))
    assert np.abs(responses[7][0]) == pytest.approx(8e5)


def test_fallback_that_fails_again_fails(session, monkeypatch):
    fake = session(True)

    def always_fails(name, *args, **kwargs):
        raise spice.SimulationError(f"{name}: ngspice failed")
    monkeypatch.setattr(procedure, "small_signal", always_fails)
    with pytest.raises(spice.SimulationError):
        procedure.ac_sweep(1.8)
    assert fake.runs == []
