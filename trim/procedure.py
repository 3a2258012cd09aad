# ============================================================================
# procedure.py                 production trim of one part
# ============================================================================
import dataclasses
import re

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

# what a tester reaches: the macro's pins
PINS = frozenset(["vdd", "vss", "pd_in", "clk", "pd", "dout", "ready", "test", "test_p", "test_n"]
                 + [f"eq{bit}" for bit in range(5)] + [f"slice{bit}" for bit in range(8)])
TEST_OUTPUT = ("test_p", "test_n")


class TrimError(RuntimeError):
    pass


@dataclasses.dataclass
class Trim:
    eq_code: int
    slice_code: int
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
    """Levels of a PRBS7 transient at the sampling instant."""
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


def difference(probe):
    positive, negative = probe
    return f"v({positive})-v({negative})"


def pins_only(control):
    """Refuse a trim step that reads any node but the macro's pins."""
    for argument in re.findall(r"\bv\(([^)]*)\)", control, flags=re.I):
        for node in argument.split(","):
            if node.strip().lower() not in PINS:
                raise TrimError(f"the trim reads {node.strip()}, which is not a pin of the macro")
    return control


def small_signal(name, title, vdd, eq_code, slice_code, control, light=harness.AC_LIGHT, test=False):
    """Operating points, AC or noise of the awake macro, from a starting point at its own codes."""
    body = harness.circuit(vdd, eq_code, slice_code, light, pd_wave=harness.AWAKE, test=test)
    seeds = [body, body + harness.TIGHT,
             harness.circuit(vdd, 0, CENTRE_CODE, pd_wave=harness.AWAKE, test=test)]
    return spice.seeded_run(name, title, seeds, body, "\n".join(control))


def alter_code(prefix, code, bits, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd if (code >> bit) & 1 else 0:g}" for bit in range(bits)]


def ac_sweep(vdd, slice_code=CENTRE_CODE):
    """Transimpedance to the test output of all 32 codes, in one ngspice session where it converges.

    An operating point that falls back to a transient one inside the session
    (seen at ff_cold with resistors and capacitors high) sends every code to a
    run of its own, from a starting point at that code.
    """
    def sweep(codes):
        control = []
        for code in codes:
            control += alter_code("eq", code, 5, vdd)
            control += ["ac dec 20 10k 100meg",
                        f"let h = {difference(TEST_OUTPUT)}",
                        "let hr = real(h)",
                        "let hi = imag(h)",
                        f"wrdata ac_{code}.txt hr hi",
                        "destroy all"]
        pins_only("\n".join(control))
        return control

    try:
        small_signal("trim_ac", "production trim, AC of every equalizer code", vdd, 0, slice_code, sweep(range(32)),
                     test=True)
    except spice.SimulationError:
        for code in range(32):
            small_signal(f"trim_ac_{code}", f"production trim, AC of equalizer code {code}", vdd, code,
                         slice_code, sweep([code]), test=True)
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

def dark_run(vdd, eq_code, code, clocked):
    """Test-output level of one slicing code in the dark, and dout's decisions if clocked.

    Each code gets its own run, because one session of operating points
    across the codes loses some of them to supply-ramp fallbacks at ss_cold.
    A code that falls back is run again from the solution of the code before
    it, then with tighter tolerances.
    """
    _, _, folder = spice.environment()
    start = folder / "trim_dark_start.ic"
    plain = harness.circuit(vdd, eq_code, code, pd_wave=harness.AWAKE, test=True)
    bodies = [plain]
    if start.is_file():
        bodies.append(plain + "\n" + "\n".join(spice.nodesets(start)))
    bodies.append(plain + harness.TIGHT)
    control = ["op", f"let d = {difference(TEST_OUTPUT)}", f'echo "dark {code} $&d"', f"wrnodev {start.name}"]
    edges = harness.sample_times(0.0, DECISION_CYCLES)
    reads = edges[-DECISIONS_READ:] + harness.BIT_TIME / 2
    stop = reads[-1] + harness.BIT_TIME / 4
    if clocked:
        control += ["save v(dout)", f"tran 0.1n {stop:g}", "wrdata trim_decisions.txt v(dout)"]
    log = spice.first_clean("trim_dark", "production trim, dark level of one slicing code", bodies,
                            pins_only("\n".join(control)))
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

    levels maps each code read to its test-output level, which falls as the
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
        raise TrimError("the test output does not fall with the slicing code")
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


def slicing_code(vdd, eq_code, window):
    """Slicing code that puts the decision at the window's midpoint, latch offset included.

    Two dark levels give the DAC's slope at the latch input. The flip of dout
    in the dark gives the latch's offset as a level, and the code is the one
    whose level lies below the centre code's by the threshold, offset added.
    """
    levels, decisions = {}, {}

    def dark(code, clocked=False):
        if code not in levels or (clocked and code not in decisions):
            level, bit = dark_run(vdd, eq_code, code, clocked)
            levels[code] = level
            if clocked:
                decisions[code] = bit
        return levels[code]

    centre = dark(CENTRE_CODE)
    slope = (dark(CENTRE_CODE + SLOPE_SPAN) - centre) / SLOPE_SPAN
    if slope >= 0:
        raise TrimError("the test output does not fall with the slicing code")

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


def window_levels(times, signal, pattern, phase=harness.CLOCK_PHASE, aperture=APERTURE):
    """Dark level, 0.2 uA pulse, lowest one at 0.2 uA and highest zero at 1 uA.

    The two extremes are taken over the latch's aperture; a highest zero above
    the lowest one gives a negative window, for which the midpoint is still
    the least bad threshold.
    """
    dark, peak = pattern.isolated(times, signal, "iso_0u2", phase)
    if peak <= dark:
        raise TrimError("the isolated pulse at 0.2 uA does not rise above the dark level")
    small, large = pattern.section("prbs_0u2"), pattern.section("prbs_1u")
    lowest_one, highest_zero = np.inf, -np.inf
    for shift in (0.0, aperture / 2, aperture):
        values = np.interp(harness.sample_times(small.start, small.bits.size, phase + shift), times, signal)
        lowest_one = min(lowest_one, values[small.bits == 1].min())
        values = np.interp(harness.sample_times(large.start, large.bits.size, phase + shift), times, signal)
        highest_zero = max(highest_zero, values[large.bits == 0].max())
    return Window(float(dark), float(peak - dark), float(lowest_one), float(highest_zero))


# the confirming transient starts awake, from the operating point
CONFIRM_START = 0.3e-6


def confirm(vdd, eq_code, slice_code):
    """One transient of the standard pattern at the test output; the eye at 0.2 uA must be open.

    The clock is held low, because the latch's kickback would otherwise stand
    in the levels.
    """
    pattern = standard_pattern(CONFIRM_START)
    times, signal, _, _ = pattern.simulate("trim_confirm", vdd, eq_code, slice_code, TEST_OUTPUT, held=True,
                                           clock=False, test=True)
    opening = pattern.eye(times, signal, "iso_0u2", "prbs_0u2")
    if opening <= 0:
        raise TrimError(f"confirming transient: eye closed ({opening:.1f}%) at code {eq_code}")
    return opening, window_levels(times, signal, pattern)


def production_trim():
    """Equalizer code and one slicing code that serves 0.2 and 1 uA, at 1.8 V and 27 C."""
    with spice.production_condition() as vdd:
        eq_code, zt, ripple = equalizer_code(vdd)
        opening, window = confirm(vdd, eq_code, CENTRE_CODE)
        code, flip, offset, error = slicing_code(vdd, eq_code, window)
    residual = error / window.pulse * SENSITIVITY
    return Trim(eq_code, code, zt, opening, ripple, window.threshold * 1e3, window.percent, flip,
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
        self.stop = data_start + (self.bits.size + 2) * harness.BIT_TIME

    def section(self, name):
        for section in self.sections:
            if section.name == name:
                return section
        raise KeyError(name)

    def light(self, start=None):
        return harness.light_pwl(self.bits, self.amplitudes, self.data_start if start is None else start)

    def simulate(self, name, vdd, eq_code, slice_code, probe, extra=(), light=None, held=False, **fixture):
        """Transient of the whole pattern; returns time, the probed difference, dout and the extra vectors.

        held starts the macro awake from its operating point, with the
        sequencer in its final state, and skips the wake-up. A run in test
        mode is a trim step, so it may read the pins alone.
        """
        if held:
            fixture["pd_wave"] = harness.AWAKE
        body = harness.circuit(vdd, eq_code, slice_code, light or self.light(), **fixture)
        saved = [f"v({node})" for node in probe] + ["v(dout)", *extra]
        control = "\n".join([
            "save " + " ".join(saved),
            f"tran 0.2n {self.stop:.6g} 0 0.5n",
            f"let signal = {difference(probe)}",
            "let out = v(dout)",
            f"wrdata {name}_wave.txt signal out" + "".join(" " + e for e in extra)])
        if fixture.get("test"):
            pins_only(control)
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

    def isolated(self, times, signal, name, phase=harness.CLOCK_PHASE):
        """Dark level one bit before an isolated one, and the one itself, at the clock phase."""
        iso = self.section(name)
        dark, peak = np.interp(harness.sample_times(iso.start - harness.BIT_TIME, 2, phase), times, signal)
        return float(dark), float(peak)

    def eye(self, times, signal, isolated, prbs, phase=harness.CLOCK_PHASE):
        baseline, peak = self.isolated(times, signal, isolated, phase)
        section = self.section(prbs)
        values = np.interp(harness.sample_times(section.start, section.bits.size, phase), times, signal)
        return eye.eye_opening(values, section.bits, peak, baseline)
