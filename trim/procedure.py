# ============================================================================
# procedure.py                 production trim of one part
# ============================================================================
"""Production trim: equalizer code from AC flatness, a confirming transient,
then the slicing code from operating points with the input dark.

One static slicing code must serve both 0.2 and 1 uA, so the threshold is
placed midway between the lowest one at 0.2 uA and the highest zero at 1 uA
that the confirming transient shows, not at half of one stated peak. The
slicing search then applies that current as DC light, so the latch input
crosses zero where the postamp is linear.

Operating points and AC take the sequencer held in its final state, with the
fast-charge leg off and the settle switch open, as in normal reception.
"""

import dataclasses

import numpy as np

from trim import equalizer, eye, harness, spice

SENSITIVITY = 0.2e-6
OVERLOAD = 1e-6
# the latch input must hold its side for this long after the clock edge
APERTURE = 1e-9
SLICE_ZERO = 48
NOMINAL_LSB = 9e-9
LATCH = "v(xrx.lat_p)-v(xrx.lat_n)"


class TrimError(RuntimeError):
    pass


@dataclasses.dataclass
class Trim:
    eq_code: int
    slice_code: int
    sample_delay: float
    zt_ohm: float
    residual_na: float
    confirm_eye_pct: float
    flatness_db: list
    threshold_na: float
    threshold_gap_mv: float


def small_signal(name, title, vdd, eq_code, slice_code, control):
    """Operating points, AC or noise of the awake macro, from a starting point at its own codes."""
    body = harness.circuit(vdd, eq_code, slice_code, pd_wave=harness.AWAKE)
    seeds = [body, body + harness.TIGHT,
             harness.circuit(vdd, 0, SLICE_ZERO + 11, pd_wave=harness.AWAKE)]
    return spice.seeded_run(name, title, seeds, body, "\n".join(control))


def alter_code(prefix, code, bits, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd if (code >> bit) & 1 else 0:g}" for bit in range(bits)]


def ac_sweep(vdd, slice_code=SLICE_ZERO + 11):
    """Latch-input transimpedance of all 32 codes in one ngspice session."""
    control = []
    for code in range(32):
        control += alter_code("eq", code, 5, vdd)
        control += ["ac dec 20 10k 100meg",
                    f"let h = {LATCH}",
                    "let hr = real(h)",
                    "let hi = imag(h)",
                    f"wrdata ac_{code}.txt hr hi",
                    "destroy all"]
    small_signal("trim_ac", "production trim, AC of every equalizer code", vdd, 0, slice_code, control)
    _, _, folder = spice.environment()
    frequency, rows = None, []
    for code in range(32):
        data = spice.table(folder / f"ac_{code}.txt")
        frequency = data[:, 0]
        rows.append(data[:, 1] + 1j * data[:, 3])
    return frequency, np.array(rows)


def slice_sweep(vdd, eq_code, codes, light=0.0):
    """Latch-input voltage for each slicing code, by operating points, under a DC photocurrent.

    Each code gets its own run, because one session of operating points
    across the codes loses some of them to supply-ramp fallbacks at ss_cold.
    A code that falls back is run again from the solution of the code before
    it, then with tighter tolerances.
    """
    _, _, folder = spice.environment()
    start = folder / "trim_slice_start.ic"
    levels = []
    for code in codes:
        plain = harness.circuit(vdd, eq_code, code, f"iph pd_in 0 dc {light:.6g} ac 1", pd_wave=harness.AWAKE)
        bodies = [plain]
        if start.is_file():
            bodies.append(plain + "\n" + "\n".join(spice.nodesets(start)))
        bodies.append(plain + harness.TIGHT)
        control = ["op", f"let d = {LATCH}", f'echo "slice {code} $&d"', f"wrnodev {start}"]
        log = spice.first_clean("trim_slice", "production trim, slicing code by operating points", bodies,
                                "\n".join(control))
        rows = spice.echoed(log, "slice")
        if str(code) not in rows:
            raise TrimError(f"slicing sweep lost code {code}")
        levels.append(rows[str(code)][0])
    return np.array(levels)


def search_slice(vdd, eq_code, light, centre):
    """Code at which the latch input crosses zero under a DC photocurrent at the threshold.

    The sweep runs two codes a step over a window of 48 codes around the code
    that the nominal LSB predicts, which spans several times the offset spread;
    the postamp saturates further out. A crossing outside the window, or a
    result on the DAC's end codes, is a failure.
    """
    low, high = max(centre - 24, 0), min(centre + 24, 255)
    codes = sorted(set(range(low, high + 1, 2)) | {high})
    levels = slice_sweep(vdd, eq_code, codes, light)
    if np.any(np.diff(levels) > 0):
        raise TrimError("latch input does not fall with the slicing code")
    if not levels[-1] < 0 < levels[0]:
        raise TrimError(f"threshold outside codes {codes[0]} to {codes[-1]}")
    best = int(np.argmin(np.abs(levels)))
    fine = [code for code in (codes[best] - 1, codes[best] + 1) if 0 <= code <= 255]
    candidates = [codes[best]] + fine
    values = [levels[best]] + list(slice_sweep(vdd, eq_code, fine, light))
    pick = int(np.argmin(np.abs(values)))
    code = candidates[pick]
    if code in (0, 255):
        raise TrimError(f"slicing search ended on code {code}")
    return code, float(values[pick])


def pick_delay(times, signal, sections, candidates, aperture=APERTURE):
    """Sampling delay after each bit start that gives the widest eye.

    Each section's opening is taken in proportion to its own isolated pulse,
    and over the latch's aperture after the clock edge, where its input must
    not yet have moved to the next bit.
    """
    best = None
    for delay in candidates:
        worst = np.inf
        for bits, start, pulse in sections:
            for shift in (0.0, aperture / 2, aperture):
                values = np.interp(harness.sample_times(start, len(bits), delay + shift), times, signal)
                opening = (values[bits == 1].min() - values[bits == 0].max()) / pulse
                worst = min(worst, opening)
        if best is None or worst > best[1]:
            best = (float(delay), float(worst))
    return best[0]


def standard_pattern():
    """Isolated pulses and PRBS7 at 0.2 and 1 uA after the wake-up."""
    prbs = list(eye.prbs7(127))
    quiet = [0] * 24
    return Pattern([
        ("lead", [0] * 8, 0.0),
        ("iso_0u2", [1] + quiet, SENSITIVITY),
        ("prbs_0u2", prbs, SENSITIVITY),
        ("gap", quiet, 0.0),
        ("iso_1u", [1] + quiet, OVERLOAD),
        ("prbs_1u", prbs, OVERLOAD),
        ("tail", [0] * 4, 0.0),
    ])


def threshold_current(times, signal, pattern, delay, aperture=APERTURE):
    """Input current midway between the highest zero at 1 uA and the lowest one at 0.2 uA.

    Each level is taken over the latch's aperture and scaled to current by the
    isolated pulse at 0.2 uA, where the chain is still linear. Returns the
    current and the gap between the two levels at the latch input.
    """
    dark, peak = pattern.isolated(times, signal, "iso_0u2", delay)
    pulse = peak - dark
    if pulse <= 0:
        raise TrimError("the isolated pulse at 0.2 uA does not rise above the dark level")
    small, large = pattern.section("prbs_0u2"), pattern.section("prbs_1u")
    lowest_one, highest_zero = np.inf, -np.inf
    for shift in (0.0, aperture / 2, aperture):
        values = np.interp(harness.sample_times(small.start, small.bits.size, delay + shift), times, signal)
        lowest_one = min(lowest_one, values[small.bits == 1].min() - dark)
        values = np.interp(harness.sample_times(large.start, large.bits.size, delay + shift), times, signal)
        highest_zero = max(highest_zero, values[large.bits == 0].max() - dark)
    # a negative gap means that no threshold serves both; the midpoint is still the least bad
    return SENSITIVITY * (lowest_one + highest_zero) / 2 / pulse, float(lowest_one - highest_zero)


def confirm(vdd, eq_code, slice_code):
    """One transient of the standard pattern: the eye at the stated peak must be open.

    Returns the sampling delay that suits both amplitudes, the eye at 0.2 uA
    and the threshold current that serves both amplitudes.
    """
    pattern = standard_pattern()
    times, signal, _ = pattern.simulate("trim_confirm", vdd, eq_code, slice_code, 10e-9)
    sections = []
    for name in ("0u2", "1u"):
        baseline, peak = pattern.isolated(times, signal, "iso_" + name, 10e-9)
        prbs = pattern.section("prbs_" + name)
        sections.append((prbs.bits, prbs.start, max(peak - baseline, 1e-6)))
    delay = pick_delay(times, signal, sections, np.arange(2e-9, 38e-9, 0.25e-9))
    opening = pattern.eye(times, signal, "iso_0u2", "prbs_0u2", delay)
    if opening <= 0:
        raise TrimError(f"confirming transient: eye closed ({opening:.1f}%) at code {eq_code}")
    return delay, opening, threshold_current(times, signal, pattern, delay)


def production_trim(vdd):
    """Equalizer code, sampling delay and one slicing code that serves 0.2 and 1 uA."""
    frequency, responses = ac_sweep(vdd)
    ripple = equalizer.flatness_db(frequency, responses)
    eq_code = int(np.argmin(ripple))
    zt = float(np.abs(responses[eq_code][0]))
    centre = SLICE_ZERO + round(SENSITIVITY / 2 / NOMINAL_LSB)
    delay, opening, (threshold, gap) = confirm(vdd, eq_code, centre)
    slice_code, level = search_slice(vdd, eq_code, threshold, centre + round((threshold - SENSITIVITY / 2)
                                                                            / NOMINAL_LSB))
    residual = level / zt * 1e9
    return Trim(eq_code, slice_code, delay, zt, residual, opening, [float(r) for r in ripple], threshold * 1e9,
                gap * 1e3)


# ----------------------------------------------------------------------------
# Bit patterns in a transient
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Section:
    name: str
    bits: np.ndarray
    amplitude: float
    start: float
    first: int


class Pattern:
    """Named sections of light after the wake-up, each with its own amplitude."""

    def __init__(self, sections, data_start=2.2e-6):
        self.sections = []
        index = 0
        for name, bits, amplitude in sections:
            bits = np.asarray(bits, dtype=int)
            start = data_start + index * harness.BIT_TIME
            self.sections.append(Section(name, bits, amplitude, start, index))
            index += bits.size
        self.data_start = data_start
        self.bits = np.concatenate([s.bits for s in self.sections])
        self.amplitudes = np.concatenate([np.full(s.bits.size, s.amplitude) for s in self.sections])
        self.stop = data_start + self.bits.size * harness.BIT_TIME + 5e-9

    def section(self, name):
        for section in self.sections:
            if section.name == name:
                return section
        raise KeyError(name)

    def light(self, start=None):
        return harness.light_pwl(self.bits, self.amplitudes, self.data_start if start is None else start)

    def simulate(self, name, vdd, eq_code, slice_code, sample_delay, extra=(), light=None, **fixture):
        """Transient of the whole pattern; returns time, latch input and dout."""
        body = harness.circuit(vdd, eq_code, slice_code, light or self.light(), sample_delay, **fixture)
        control = ["save v(xrx.lat_p) v(xrx.lat_n) v(dout) v(ready)" + "".join(" " + e for e in extra),
                   f"tran 0.2n {self.stop:.6g} 0 0.5n",
                   f"let latch = {LATCH}",
                   "let out = v(dout)",
                   "wrdata transient.txt latch out" + "".join(" " + e for e in extra)]
        spice.run(name, spice.deck(f"{name}, PRBS7 transient", body, "\n".join(control)), minutes=30)
        _, _, folder = spice.environment()
        data = spice.table(folder / "transient.txt")
        return data[:, 0], data[:, 1], data[:, 3]

    def isolated(self, times, signal, name, delay):
        """Dark level one bit before an isolated one, and the one itself, at the sampling delay."""
        iso = self.section(name)
        dark, peak = np.interp(harness.sample_times(iso.start - harness.BIT_TIME, 2, delay), times, signal)
        return float(dark), float(peak)

    def eye(self, times, signal, isolated, prbs, delay):
        baseline, peak = self.isolated(times, signal, isolated, delay)
        section = self.section(prbs)
        values = np.interp(harness.sample_times(section.start, section.bits.size, delay), times, signal)
        return eye.eye_opening(values, section.bits, peak, baseline)
