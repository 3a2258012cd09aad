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
# the previous decision's kick is read this long before the next clock edge
BEFORE_EDGE = 0.2e-9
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
    edge_margin_mv: float
    before_edge: dict


@dataclasses.dataclass
class Levels:
    window_pct: float
    aperture_margin_mv: float
    early_ns: float
    late_ns: float
    before_edge: dict

    @property
    def sampling_window_ns(self):
        if not np.isfinite(self.early_ns):
            return 0.0
        phase = harness.CLOCK_PHASE * 1e9
        return min(phase - self.early_ns, self.late_ns - phase)


def trip_level(vdd, eq_code, flip):
    """Dark latch input midway between the slicing codes either side of the latch's flip, in mission mode."""
    control = []
    for code in (flip - 1, flip):
        control += procedure.alter_code("slice", code, 8, vdd)
        control += ["op", f"let d = {procedure.difference(LATCH_INPUT)}", f'echo "trip {code} $&d"']
    log = procedure.small_signal("trip", "latch trip point at the codes either side of the flip", vdd, eq_code,
                                 flip - 1, control, light=harness.NO_LIGHT)
    rows = spice.echoed(log, "trip")
    if str(flip - 1) not in rows or str(flip) not in rows:
        raise spice.SimulationError("the trip run lost a slicing code")
    above, below = rows[str(flip - 1)][0], rows[str(flip)][0]
    if not above > below:
        raise spice.SimulationError("the latch input does not fall across the flip")
    return (above + below) / 2


def before_edge(pattern, times, latch):
    """Latch input shortly before the clock edge of every bit, by section."""
    phase = harness.CLOCK_PHASE - BEFORE_EDGE
    return {section.name: eye.wave_at(times, latch, harness.sample_times(section.start, section.bits.size, phase))
            for section in pattern.sections}


def largest_change(first, second):
    """Largest difference of two runs' samples bit for bit, and the section it lies in."""
    if list(first) != list(second) or any(first[name].shape != second[name].shape for name in first):
        raise ValueError("the two runs were not given the same pattern")
    change = {name: float(np.max(np.abs(first[name] - second[name]))) for name in first}
    name = max(change, key=change.get)
    return change[name], name


def receive(name, vdd, trim, trip=None):
    """One transient at the corner, codes held: eyes at the latch input and dout against the pattern.

    With a trip level, every bit's latch input at its clock edge is also taken
    against it, and the least distance is returned; without one it is None.
    """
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
    edge = None if trip is None else eye.edge_margin(times, latch, decisions, sent.bits, trip) * 1e3
    return Reception(eye_small, eye_large, total, errors["prbs_0u2"], errors["prbs_1u"], dark * 1e3, edge,
                     before_edge(sent, times, latch))


def levels(name, vdd, trim, trip):
    """Latch input of the same pattern at the corner, codes held, with the clock held low.

    The latch's kickback lands right after each edge of its own clock, so at
    any trial phase but the clock's it would stand in the aperture; the
    levels, the worst bit over the aperture and the range of phases come
    from this quiet run.
    """
    sent = procedure.standard_pattern(procedure.CONFIRM_START)
    times, latch, _, _ = sent.simulate(name, vdd, trim.eq_code, trim.slice_code, LATCH_INPUT, held=True,
                                       clock=False)
    window = procedure.window_levels(times, latch, sent)
    starts = harness.sample_times(sent.data_start, sent.bits.size, 0.0)
    phases, margins = eye.phase_margins(times, latch, starts, sent.bits, harness.CLOCK_PHASE, trip,
                                        procedure.APERTURE)
    ends = eye.phase_window(phases, margins, harness.CLOCK_PHASE)
    early, late = (np.nan, np.nan) if ends is None else ends
    margin = float(margins[np.argmin(np.abs(phases - harness.CLOCK_PHASE))])
    return Levels(window.percent, margin * 1e3, early * 1e9, late * 1e9, before_edge(sent, times, latch))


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
