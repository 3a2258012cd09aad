# ============================================================================
# test_core_trim.py            trim coverage of the drawn core
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import core_trim_post  # noqa: E402

FREQUENCY = np.logspace(4, 8, 81)


def lead_rows(tau_zero, tau_pole=6e-9):
    s = 2j * np.pi * FREQUENCY
    h = 0.1 * (1 + s * tau_zero) / (1 + s * tau_pole)
    return np.column_stack([FREQUENCY, h.real, h.imag])


def write_run(folder, tau_input, zeros):
    s = 2j * np.pi * FREQUENCY
    z = 40e3 / (1 + s * tau_input)
    np.savetxt(folder / "input.txt", np.column_stack([FREQUENCY, z.real, z.imag]))
    np.savetxt(folder / "codes.txt", np.vstack([lead_rows(tau) for tau in zeros]))


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "core_trim_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_coverage_takes_the_smaller_side_in_both_orders():
    assert core_trim_post.coverage(50e-9, [20e-9, 40e-9, 90e-9])[0] == pytest.approx(60.0)
    assert core_trim_post.coverage(50e-9, [40e-9, 60e-9, 80e-9])[0] == pytest.approx(20.0)


def test_known_zeros_give_their_reach(tmp_path):
    zeros = np.linspace(25e-9, 80e-9, 32)
    write_run(tmp_path, 50e-9, zeros)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["tau_input_ns"]) == pytest.approx(50.0, rel=1e-3)
    assert float(figures["tau_low_pct"]) == pytest.approx(50.0, rel=1e-3)
    assert float(figures["tau_high_pct"]) == pytest.approx(160.0, rel=1e-3)
    assert float(figures["coverage_pct"]) == pytest.approx(50.0, rel=1e-3)


def test_missing_code_fails(tmp_path):
    write_run(tmp_path, 50e-9, np.linspace(25e-9, 80e-9, 31))
    assert run_post(tmp_path).returncode != 0


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, 50e-9, np.linspace(25e-9, 80e-9, 32))
    (tmp_path / "input.txt").unlink()
    assert run_post(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path, 50e-9, np.linspace(25e-9, 80e-9, 32))
    (tmp_path / "codes.txt").write_text("1 2 nan\n")
    assert run_post(tmp_path).returncode != 0
