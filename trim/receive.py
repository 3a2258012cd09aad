# ============================================================================
# receive.py                   PRBS7 reception with the trim's codes held
# ============================================================================

import dataclasses
import math

import numpy as np

from trim import eye, harness, procedure, spice

LATCH_INPUT = ("xrx.lat_p", "xrx.lat_n")
# latch trip point without mismatch
TRIP_LEVEL = 0.0
NOISE_BAND = (10e3, 500e6)
BOLTZMANN = 1.380649e-23

# StrongARM input noise estimate, 4 kT gamma / (gm T). In a transient of the
# latch alone at tt each input device carries 135 uA at 0.8 mS while the fold
# nodes charge, and they reach the cross-coupled pair's threshold 0.15 ns
# after the clock edge. gamma is taken as 2 for the short channel.
LATCH_GM = 0.8e-3
LATCH_INTEGRATION = 150e-12
LATCH_GAMMA = 2.0


@dataclasses.dataclass
class Reception:
    eye_0u2_pct: float
    eye_1u_pct: float
    bit_errors: int
    errors_0u2: int
    errors_1u: int
    dark_level_mv: float


@dataclasses.dataclass
class Levels:
    window_pct: float
    margin_mv: float
    early_ns: float
    late_ns: float

    @property
    def sampling_window_ns(self):
        if not np.isfinite(self.early_ns):
            return 0.0
        phase = harness.CLOCK_PHASE * 1e9
        return min(phase - self.early_ns, self.late_ns - phase)


def receive(name, vdd, trim):
    """One transient at the corner, codes held: eyes at the latch input and dout against the pattern."""
    sent = procedure.standard_pattern()
    times, latch, dout, _ = sent.simulate(name, vdd, trim.eq_code, trim.slice_code, LATCH_INPUT)
    eye_small = sent.eye(times, latch, "iso_0u2", "prbs_0u2")
    eye_large = sent.eye(times, latch, "iso_1u", "prbs_1u")

    # dout is read half a bit after each decision
    count = sent.bits.size
    decisions = harness.sample_times(sent.data_start, count)
    received = eye.logic_levels(np.interp(decisions + harness.BIT_TIME / 2, times, dout), vdd)
    errors = {}
    for section in sent.sections:
        part = slice(section.first, section.first + section.bits.size)
        errors[section.name] = eye.bit_errors(received[part], section.bits)
    total = eye.bit_errors(received, sent.bits)
    dark = float(np.interp(decisions[0], times, latch))
    return Reception(eye_small, eye_large, total, errors["prbs_0u2"], errors["prbs_1u"], dark * 1e3)


def levels(name, vdd, trim):
    """Latch input of the same pattern at the corner, codes held, with the clock held low.

    The latch's kickback lands right after each edge of its own clock, so at
    any trial phase but the clock's it would stand in the aperture; the
    levels, the worst bit and the range of phases come from this quiet run.
    """
    sent = procedure.standard_pattern(procedure.CONFIRM_START)
    times, latch, _, _ = sent.simulate(name, vdd, trim.eq_code, trim.slice_code, LATCH_INPUT, held=True,
                                       clock=False)
    window = procedure.window_levels(times, latch, sent)
    starts = harness.sample_times(sent.data_start, sent.bits.size, 0.0)
    phases, margins = eye.phase_margins(times, latch, starts, sent.bits, harness.CLOCK_PHASE, TRIP_LEVEL,
                                        procedure.APERTURE)
    ends = eye.phase_window(phases, margins, harness.CLOCK_PHASE)
    early, late = (np.nan, np.nan) if ends is None else ends
    margin = float(margins[np.argmin(np.abs(phases - harness.CLOCK_PHASE))])
    return Levels(window.percent, margin * 1e3, early * 1e9, late * 1e9)


def latch_noise_run(name, title, vdd, eq_code, slice_code, stop, vectors="all"):
    """Vectors of a .noise run at the latch input of the awake, dark macro, from 10 kHz to stop."""
    control = ["set sqrnoise",
               f"noise v({LATCH_INPUT[0]}, {LATCH_INPUT[1]}) iph dec 40 {NOISE_BAND[0]:g} {stop:g} 1",
               "setplot noise1",
               "set filetype=ascii",
               f"write {name}.raw {vectors}"]
    procedure.small_signal(name, title, vdd, eq_code, slice_code, control)
    _, _, folder = spice.environment()
    return spice.ascii_raw(folder / f"{name}.raw")


def latch_input_noise(vdd, eq_code, slice_code):
    """rms of the .noise density at the latch input over the noise band."""
    # the sweep runs past the band, because its last point can fall short of its stop
    vectors = latch_noise_run("latch_noise", "latch-input noise with the codes held", vdd, eq_code, slice_code,
                              2 * NOISE_BAND[1], "frequency onoise_spectrum")
    return band_rms(vectors["frequency"], vectors["onoise_spectrum"])


def band_rms(frequency, density, band=NOISE_BAND):
    """rms of a noise density (V^2/Hz) from the band's lower to its upper edge."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise spice.SimulationError("the noise density is garbled")
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] or np.any(np.diff(frequency) <= 0):
        raise spice.SimulationError("the noise density does not cover the noise band")
    inside = (frequency > band[0]) & (frequency < band[1])
    grid = np.concatenate([[band[0]], frequency[inside], [band[1]]])
    return math.sqrt(float(np.trapezoid(np.interp(grid, frequency, density), grid)))


def latch_noise(temperature):
    """Estimate of the StrongARM's own input noise, rms volts."""
    kelvin = temperature + 273.15
    return math.sqrt(4 * BOLTZMANN * kelvin * LATCH_GAMMA / (LATCH_GM * LATCH_INTEGRATION))
