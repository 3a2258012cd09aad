# ============================================================================
# receive.py                   PRBS7 reception at both amplitudes
# ============================================================================

import dataclasses

import numpy as np

from trim import eye, harness, procedure

@dataclasses.dataclass
class Reception:
    eye_0u2_pct: float
    eye_1u_pct: float
    bit_errors: int
    errors_0u2: int
    errors_1u: int
    margin_mv: float
    dark_level_mv: float


def receive(name, vdd, trim):
    """One transient: the eye at the latch input and dout against the pattern."""
    sent = procedure.standard_pattern()
    times, latch, dout, _ = sent.simulate(name, vdd, trim.eq_code, trim.slice_code, trim.sample_delay)
    delay = trim.sample_delay
    eye_small = sent.eye(times, latch, "iso_0u2", "prbs_0u2", delay)
    eye_large = sent.eye(times, latch, "iso_1u", "prbs_1u", delay)

    # dout is read half a bit after each decision
    count = sent.bits.size
    decisions = harness.sample_times(sent.data_start, count, delay)
    received = eye.logic_levels(np.interp(decisions + harness.BIT_TIME / 2, times, dout), vdd)
    errors = {}
    for section in sent.sections:
        part = slice(section.first, section.first + section.bits.size)
        errors[section.name] = eye.bit_errors(received[part], section.bits)
    total = eye.bit_errors(received, sent.bits)

    # margin of the latch input from its decision level at each sampling instant
    samples = np.interp(decisions, times, latch)
    margin = eye.eye_margin(samples, sent.bits)
    dark = float(np.interp(decisions[0], times, latch))
    return Reception(eye_small, eye_large, total, errors["prbs_0u2"], errors["prbs_1u"],
                     margin * 1e3, dark * 1e3)
