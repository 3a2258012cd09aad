# ============================================================================
# test_model_extract.py        capacitors read from a cell netlist
# ============================================================================

from pathlib import Path

import pytest

from model import extract

CELLS = (Path(__file__).parent / "cases" / "model_cells.spice").read_text()


def test_capacitor_between_two_nets_in_either_order():
    assert extract.capacitors_between(CELLS, "fe_core", "pre_out", "eq_out") == [(21.53, 10.77, 1.0)]
    assert extract.capacitors_between(CELLS, "fe_core", "eq_out", "pre_out") == [(21.53, 10.77, 1.0)]


def test_every_capacitor_and_its_multiplier():
    assert extract.capacitors_between(CELLS, "ref_filter", "ref", "vss") == [(50.0, 50.0, 1.0), (50.0, 40.0, 2.0)]


def test_missing_cell_net_or_size_fails():
    with pytest.raises(extract.ExtractionError):
        extract.capacitors_between(CELLS, "postamp", "a", "b")
    with pytest.raises(extract.ExtractionError):
        extract.capacitors_between(CELLS, "fe_core", "pd_in", "vss")
    with pytest.raises(extract.ExtractionError):
        extract.capacitors_between(CELLS, "broken", "a", "b")


def test_parameters_keep_their_order_and_refuse_nan():
    params = extract.Parameters()
    params.add("r1", 55e3, "ohm", "AC run")
    params.add("gm", 4.7e-3, "info", "AC run")
    params.add("c1", 0.94e-12, "F", "kit model")
    assert params.model_card() == ".model channel teloq_channel r1=55000 c1=9.4e-13"
    assert params["gm"] == 4.7e-3
    with pytest.raises(extract.ExtractionError):
        params.add("r2", float("nan"), "ohm", "AC run")


def test_a_fit_far_off_stops_the_bench():
    extract.trusted("equalizer", 0.05, 0.15)
    with pytest.raises(extract.ExtractionError):
        extract.trusted("equalizer", 0.2, 0.15)
    with pytest.raises(extract.ExtractionError):
        extract.trusted("equalizer", float("nan"), 0.15)
