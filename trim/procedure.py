# ============================================================================
# procedure.py                 production trim of one part
# ============================================================================
"""Production trim: equalizer code from AC flatness, a confirming transient,
then the slicing code in latch-input volts.

One static slicing code must serve both 0.2 and 1 uA, so the threshold is
placed midway between the lowest one at 0.2 uA and the highest zero at 1 uA
that the confirming transient shows. The code is then found from operating
points of the dark macro, which give the latch-input level of each code, and
never from DC light, because the DC gain of the integrating front end is not
its pulse gain. The latch's own offset is outside those levels, so it is taken
with the latch in the loop: short clocked runs of the dark macro find the code
at which dout flips, and the threshold is counted from there.

Operating points, AC and the short clocked runs take the sequencer held in its
final state, with the fast-charge leg off and the settle switch open, as in
normal reception.
"""

import dataclasses

import numpy as np

from trim import equalizer, eye, harness, spice

SENSITIVITY = 0.2e-6
OVERLOAD = 1e-6
# the latch input must hold its side for this long after the clock edge
APERTURE = 1e-9
SLICE_ZERO = 48
CENTRE_CODE = SLICE_ZERO + 11
# codes between the two operating points that give the slope of the DAC
SLOPE_SPAN = 8
# codes read either side of a predicted one, and how far a search may walk
READ_SIDE = 2
WALK_LIMIT = 16
# clock cycles of a dark decision run, and how many at its end are read
DECISION_CYCLES = 8
DECISIONS_READ = 4
LATCH = "v(xrx.lat_p)-v(xrx.lat_n)"


class TrimError(RuntimeError):
    pass


@dataclasses.dataclass
class Trim:
    eq_code: int
    slice_code: int
    sample_delay: float
    zt_ohm: float
    confirm_eye_pct: float
    flatness_db: list
    threshold_mv: float
    window_pct: float
    flip_code: int
    latch_offset_mv: float
    residual_na: float


@dataclasses.dataclass
class Window:
    """Latch-input levels of the confirming transient at the sampling instant."""
    dark: float
    pulse: float
    lowest_one: float
    highest_zero: float

    @property
    def threshold(self):
        return (self.lowest_one + self.highest_zero) / 2

    @property
    def percent(self):
        return 100.0 * (self.lowest_one - self.highest_zero) / self.pulse


def small_signal(name, title, vdd, eq_code, slice_code, control, light=harness.AC_LIGHT):
    """Operating points, AC or noise of the awake macro, from a starting point at its own codes."""
    body = harness.circuit(vdd, eq_code, slice_code, light, pd_wave=harness.AWAKE)
    seeds = [body, body + harness.TIGHT,
             harness.circuit(vdd, 0, CENTRE_CODE, pd_wave=harness.AWAKE)]
    return spice.seeded_run(name, title, seeds, body, "\n".join(control))


def alter_code(prefix, code, bits, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd if (code >> bit) & 1 else 0:g}" for bit in range(bits)]


def ac_sweep(vdd, slice_code=CENTRE_CODE):
    """Latch-input transimpedance of all 32 codes, in one ngspice session where it converges.

    An operating point that falls back to a transient one inside the session
    (seen at ff_cold with resistors and capacitors high) sends every code to a
    run of its own, from a starting point at that code.
    """
    def sweep(codes):
        control = []
        for code in codes:
            control += alter_code("eq", code, 5, vdd)
            control += ["ac dec 20 10k 100meg",
                        f"let h = {LATCH}",
                        "let hr = real(h)",
                        "let hi = imag(h)",
                        f"wrdata ac_{code}.txt hr hi",
                        "destroy all"]
        return control

    try:
        small_signal("trim_ac", "production trim, AC of every equalizer code", vdd, 0, slice_code, sweep(range(32)))
    except spice.SimulationError:
        for code in range(32):
            small_signal(f"trim_ac_{code}", f"production trim, AC of equalizer code {code}", vdd, code,
                         slice_code, sweep([code]))
    _, _, folder = spice.environment()
    frequency, rows = None, []
    for code in range(32):
        data = spice.table(folder / f"ac_{code}.txt")
        frequency = data[:, 0]
        rows.append(data[:, 1] + 1j * data[:, 3])
    return frequency, np.array(rows)


def equalizer_code(vdd):
    """Code whose response is flattest where the pole-zero doublet lives; also its transimpedance."""
    frequency, responses = ac_sweep(vdd)
    ripple = equalizer.flatness_db(frequency, responses)
    code = int(np.argmin(ripple))
    return code, float(np.abs(responses[code][0])), [float(r) for r in ripple]


# ----------------------------------------------------------------------------
# Dark levels and decisions by slicing code
# ----------------------------------------------------------------------------

def dark_run(vdd, eq_code, code, sample_delay, clocked):
    """Latch-input level of one slicing code in the dark, and dout's decisions if clocked.

    Each code gets its own run, because one session of operating points
    across the codes loses some of them to supply-ramp fallbacks at ss_cold.
    A code that falls back is run again from the solution of the code before
    it, then with tighter tolerances.
    """
    _, _, folder = spice.environment()
    start = folder / "trim_dark_start.ic"
    plain = harness.circuit(vdd, eq_code, code, sample_delay=sample_delay, pd_wave=harness.AWAKE)
    bodies = [plain]
    if start.is_file():
        bodies.append(plain + "\n" + "\n".join(spice.nodesets(start)))
    bodies.append(plain + harness.TIGHT)
    control = ["op", f"let d = {LATCH}", f'echo "dark {code} $&d"', f"wrnodev {start.name}"]
    edges = harness.sample_times(0.0, DECISION_CYCLES, sample_delay)
    reads = edges[-DECISIONS_READ:] + harness.BIT_TIME / 2
    stop = reads[-1] + harness.BIT_TIME / 4
    if clocked:
        control += ["save v(dout)", f"tran 0.1n {stop:g}", "wrdata trim_decisions.txt v(dout)"]
    log = spice.first_clean("trim_dark", "production trim, dark level of one slicing code", bodies,
                            "\n".join(control))
    rows = spice.echoed(log, "dark")
    if str(code) not in rows:
        raise TrimError(f"dark run lost code {code}")
    level = rows[str(code)][0]
    if not clocked:
        return level, None
    data = spice.table(folder / "trim_decisions.txt")
    if reads[-1] > data[-1, 0]:
        raise TrimError("decision run ended before its last read")
    bits = eye.logic_levels(np.interp(reads, data[:, 0], data[:, 1]), vdd)
    if np.any(bits < 0) or bits.min() != bits.max():
        raise TrimError(f"dout undecided or changing in the dark at code {code}: {bits.tolist()}")
    return level, int(bits[0])


def placed_code(levels, wanted):
    """Code whose dark level lies nearest the wanted one, read over every code near the crossing.

    levels maps each code read to its latch-input level, which falls as the
    code rises. The wanted level must lie between the lowest and highest code
    read, so that the pick is a crossing and not an end of the window; a step
    back in the DAC between codes does not stop the search.
    """
    if len(levels) < 2:
        raise TrimError("too few codes read")
    codes = sorted(levels)
    values = np.array([levels[code] for code in codes])
    if not np.all(np.isfinite(values)):
        raise TrimError("a dark level is not finite")
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise TrimError("codes near the crossing were skipped")
    if values[-1] >= values[0]:
        raise TrimError("latch input does not fall with the slicing code")
    if not values[-1] <= wanted <= values[0]:
        raise TrimError(f"wanted level {wanted * 1e3:.1f} mV outside codes {codes[0]} to {codes[-1]}")
    code = codes[int(np.argmin(np.abs(values - wanted)))]
    if code in (0, 255):
        raise TrimError(f"slicing search ended on code {code}")
    return code


def flip_code(decisions):
    """Lowest code at which dout reads 0 in the dark, next to a code at which it reads 1.

    decisions maps each code run to dout; ones at low codes and zeros at high
    codes are expected, and the flip must be inside the codes run.
    """
    codes = sorted(decisions)
    for low, high in zip(codes, codes[1:]):
        if high != low + 1:
            raise TrimError("codes near the flip were skipped")
        if decisions[low] == 1 and decisions[high] == 0:
            if high in (0, 255):
                raise TrimError(f"latch flips at code {high}")
            return high
    raise TrimError(f"dout does not flip from 1 to 0 over codes {codes[0]} to {codes[-1]}")


def walk(read, start, limit=WALK_LIMIT):
    """Run codes outward from start until read(codes) says the crossing is inside them."""
    low = high = start
    while True:
        verdict = read(low, high)
        if verdict == 0:
            return low, high
        if high - low > limit:
            raise TrimError(f"no crossing within codes {low} to {high}")
        if verdict < 0:
            low -= 1
        else:
            high += 1
        if low < 0 or high > 255:
            raise TrimError("search ran past the DAC's end codes")


def slicing_code(vdd, eq_code, sample_delay, window):
    """Slicing code that puts the decision at the window's midpoint, latch offset included.

    Two dark levels give the DAC's slope at the latch input. The flip of dout
    in the dark gives the latch's offset as a level, and the code is the one
    whose level lies below the centre code's by the threshold, offset added.
    """
    levels, decisions = {}, {}

    def dark(code, clocked=False):
        if code not in levels or (clocked and code not in decisions):
            level, bit = dark_run(vdd, eq_code, code, sample_delay, clocked)
            levels[code] = level
            if clocked:
                decisions[code] = bit
        return levels[code]

    centre = dark(CENTRE_CODE)
    slope = (dark(CENTRE_CODE + SLOPE_SPAN) - centre) / SLOPE_SPAN
    if slope >= 0:
        raise TrimError("latch input does not fall with the slicing code")

    # latch in the loop, dark
    def read_flip(low, high):
        for code in range(low, high + 1):
            dark(code, clocked=True)
        bits = [decisions[code] for code in range(low, high + 1)]
        if bits[0] == 0:
            return -1
        return 0 if bits[-1] == 0 else 1

    zero = int(np.clip(CENTRE_CODE + round(-centre / slope), 1, 254))
    low, high = walk(read_flip, zero)
    flip = flip_code({code: decisions[code] for code in range(low, high + 1)})
    offset = (levels[flip - 1] + levels[flip]) / 2

    # threshold counted from the flip
    wanted = centre - window.threshold + offset

    def read_levels(low, high):
        values = [dark(code) for code in range(low, high + 1)]
        if values[0] < wanted:
            return -1
        return 0 if values[-1] <= wanted else 1

    guess = int(np.clip(CENTRE_CODE + round((wanted - centre) / slope), READ_SIDE, 255 - READ_SIDE))
    for code in range(guess - READ_SIDE, guess + READ_SIDE + 1):
        dark(code)
    low, high = walk(read_levels, guess)
    low, high = min(low, guess - READ_SIDE), max(high, guess + READ_SIDE)
    code = placed_code({c: levels[c] for c in range(low, high + 1)}, wanted)
    return code, flip, offset, levels[code] - wanted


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


def standard_pattern(data_start=2.2e-6):
    """Isolated pulses and PRBS7 at 0.2 and 1 uA."""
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
    ], data_start)


def window_levels(times, signal, pattern, delay, aperture=APERTURE):
    """Dark level, 0.2 uA pulse, lowest one at 0.2 uA and highest zero at 1 uA.

    The two extremes are taken over the latch's aperture; a highest zero above
    the lowest one gives a negative window, for which the midpoint is still
    the least bad threshold.
    """
    dark, peak = pattern.isolated(times, signal, "iso_0u2", delay)
    if peak <= dark:
        raise TrimError("the isolated pulse at 0.2 uA does not rise above the dark level")
    small, large = pattern.section("prbs_0u2"), pattern.section("prbs_1u")
    lowest_one, highest_zero = np.inf, -np.inf
    for shift in (0.0, aperture / 2, aperture):
        values = np.interp(harness.sample_times(small.start, small.bits.size, delay + shift), times, signal)
        lowest_one = min(lowest_one, values[small.bits == 1].min())
        values = np.interp(harness.sample_times(large.start, large.bits.size, delay + shift), times, signal)
        highest_zero = max(highest_zero, values[large.bits == 0].max())
    return Window(float(dark), float(peak - dark), float(lowest_one), float(highest_zero))


# the confirming transient starts awake, from the operating point
CONFIRM_START = 0.3e-6


def confirm(vdd, eq_code, slice_code):
    """One transient of the standard pattern: the eye at the stated peak must be open.

    Returns the sampling delay that suits both amplitudes, the eye at 0.2 uA
    and the levels that place the threshold. The clock is held low, because
    the latch's kickback would otherwise stand in the latch-input levels at
    every candidate delay but the one it was clocked at.
    """
    pattern = standard_pattern(CONFIRM_START)
    times, signal, _, _ = pattern.simulate("trim_confirm", vdd, eq_code, slice_code, 10e-9, held=True,
                                           clock=False)
    sections = []
    for name in ("0u2", "1u"):
        baseline, peak = pattern.isolated(times, signal, "iso_" + name, 10e-9)
        prbs = pattern.section("prbs_" + name)
        sections.append((prbs.bits, prbs.start, max(peak - baseline, 1e-6)))
    delay = pick_delay(times, signal, sections, np.arange(2e-9, 38e-9, 0.25e-9))
    opening = pattern.eye(times, signal, "iso_0u2", "prbs_0u2", delay)
    if opening <= 0:
        raise TrimError(f"confirming transient: eye closed ({opening:.1f}%) at code {eq_code}")
    return delay, opening, window_levels(times, signal, pattern, delay)


def production_trim(vdd):
    """Equalizer code, sampling delay and one slicing code that serves 0.2 and 1 uA."""
    eq_code, zt, ripple = equalizer_code(vdd)
    delay, opening, window = confirm(vdd, eq_code, CENTRE_CODE)
    code, flip, offset, error = slicing_code(vdd, eq_code, delay, window)
    residual = error / window.pulse * SENSITIVITY
    return Trim(eq_code, code, delay, zt, opening, ripple, window.threshold * 1e3, window.percent, flip,
                offset * 1e3, residual * 1e9)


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

    def simulate(self, name, vdd, eq_code, slice_code, sample_delay, extra=(), light=None, held=False,
                 **fixture):
        """Transient of the whole pattern; returns time, latch input, dout and the extra vectors by name.

        held starts the macro awake from its operating point, with the
        sequencer in its final state, and skips the wake-up.
        """
        if held:
            fixture["pd_wave"] = harness.AWAKE
        body = harness.circuit(vdd, eq_code, slice_code, light or self.light(), sample_delay, **fixture)
        control = "\n".join([
            "save v(xrx.lat_p) v(xrx.lat_n) v(dout) v(ready)" + "".join(" " + e for e in extra),
            f"tran 0.2n {self.stop:.6g} 0 0.5n",
            f"let latch = {LATCH}",
            "let out = v(dout)",
            f"wrdata {name}_wave.txt latch out" + "".join(" " + e for e in extra)])
        title = f"{name}, PRBS7 transient"
        if held:
            spice.seeded_run(name, title, [body, body + harness.TIGHT], body, control, minutes=30)
        else:
            spice.run(name, spice.deck(title, body, control), minutes=30)
        _, _, folder = spice.environment()
        data = spice.table(folder / f"{name}_wave.txt")
        if data.shape[1] != 2 * (2 + len(extra)):
            raise spice.SimulationError(f"{name}_wave.txt is garbled")
        extras = {vector: data[:, 5 + 2 * k] for k, vector in enumerate(extra)}
        return data[:, 0], data[:, 1], data[:, 3], extras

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
