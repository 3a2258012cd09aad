# ============================================================================
# test_trim_pins.py            the trim reads the macro's pins alone
# ============================================================================

import re

import numpy as np
import pytest

from trim import harness, procedure, spice

FREQUENCY = np.logspace(4, 8, 81)
HEADER = """* tt
.include models.spice
.option seed=3
.temp -20
.param vdd=1.7
"""


def probed(control):
    return {node.strip() for argument in re.findall(r"\bv\(([^)]*)\)", control) for node in argument.split(",")}


def test_test_output_and_dout_are_pins():
    assert procedure.pins_only("let h = v(test_p)-v(test_n)\nsave v(dout)")


@pytest.mark.parametrize("control", ["let d = v(xrx.lat_p)-v(xrx.lat_n)",
                                     "noise v(xrx.lat_p, xrx.lat_n) iph dec 40 10k 500meg 1",
                                     "save v(test_p) v(lat_n)",
                                     "wrdata ref.txt v(xrx.ref)"])
def test_inner_node_fails(control):
    with pytest.raises(procedure.TrimError):
        procedure.pins_only(control)


def test_ac_sweep_reads_the_test_output_in_test_mode(tmp_path, monkeypatch):
    runs = []

    def small_signal(name, title, vdd, eq_code, slice_code, control, test=False):
        runs.append((control, test))
        for line in control:
            if line.startswith("wrdata"):
                code = int(line.split("ac_")[1].split(".")[0])
                rows = np.column_stack([FREQUENCY, np.full(FREQUENCY.size, 1e5), FREQUENCY,
                                        np.zeros(FREQUENCY.size)])
                np.savetxt(tmp_path / f"ac_{code}.txt", rows)

    monkeypatch.setattr(procedure, "small_signal", small_signal)
    monkeypatch.setattr(spice, "environment", lambda: (None, None, tmp_path))
    procedure.ac_sweep(1.8)
    assert runs and all(test for _, test in runs)
    assert set().union(*(probed("\n".join(control)) for control, _ in runs)) == {"test_p", "test_n"}


def test_garbled_test_output_file_fails(tmp_path, monkeypatch):
    def small_signal(name, title, vdd, eq_code, slice_code, control, test=False):
        for code in range(32):
            (tmp_path / f"ac_{code}.txt").write_text("1e4 0.1 1e4\n1e5 nan 1e5 0\n")

    monkeypatch.setattr(procedure, "small_signal", small_signal)
    monkeypatch.setattr(spice, "environment", lambda: (None, None, tmp_path))
    with pytest.raises((spice.SimulationError, ValueError)):
        procedure.ac_sweep(1.8)


def test_dark_run_reads_pins(tmp_path, monkeypatch):
    seen = []

    def first_clean(name, title, bodies, control, minutes=20):
        seen.append((bodies[0], control))
        return "dark 60 0.0123\n"

    monkeypatch.setattr(spice, "first_clean", first_clean)
    monkeypatch.setattr(spice, "environment", lambda: (None, None, tmp_path))
    level, bit = procedure.dark_run(1.8, 13, 60, clocked=False)
    assert level == pytest.approx(0.0123)
    body, control = seen[0]
    assert probed(control) == {"test_p", "test_n"}
    assert "vtest test_pin 0 dc 1.8" in body


def test_confirming_transient_reads_pins(tmp_path, monkeypatch):
    seen = []

    def seeded_run(name, title, seeds, body, control, minutes=20):
        seen.append((body, control))
        raise spice.SimulationError("stopped after the deck was written")

    monkeypatch.setattr(spice, "seeded_run", seeded_run)
    monkeypatch.setattr(spice, "environment", lambda: (None, None, tmp_path))
    with pytest.raises(spice.SimulationError):
        procedure.confirm(1.8, 13, procedure.CENTRE_CODE)
    body, control = seen[0]
    assert probed(control) == {"test_p", "test_n", "dout"}
    assert "vtest test_pin 0 dc 1.8" in body and "vclk clk_pin 0 dc 0" in body


def test_mission_mode_holds_test_low():
    body = harness.circuit(1.8, 13, 60)
    assert "vtest test_pin 0 dc 0" in body
    assert "ctest_p test_p 0 10p" in body and "ctest_n test_n 0 10p" in body


def test_production_header_sets_supply_and_temperature():
    text = spice.production_header(HEADER)
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert ".temp -20" not in text and "vdd=1.7" not in text
    assert ".option seed=3" in text


@pytest.mark.parametrize("header", [HEADER.replace(".temp -20\n", ""),
                                    HEADER + ".temp 85\n",
                                    HEADER.replace(".param vdd=1.7", ".param vddio=1.7")])
def test_production_header_refuses_a_garbled_header(header):
    with pytest.raises(spice.SimulationError):
        spice.production_header(header)
