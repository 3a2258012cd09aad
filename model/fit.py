# ============================================================================
# fit.py                       model parameters from block responses
# ============================================================================

import dataclasses

import numpy as np

# frequency scale of the rational fits, so that powers of s stay near one
SCALE_HZ = 10e6


class FitError(ValueError):
    pass


def _checked(frequency, *responses):
    frequency = np.asarray(frequency, dtype=float)
    arrays = [np.asarray(r, dtype=complex) for r in responses]
    if frequency.ndim != 1 or frequency.size < 8:
        raise FitError("a fit needs at least 8 frequencies")
    for array in arrays:
        if array.shape != frequency.shape:
            raise FitError("response and frequency lengths differ")
        if not np.all(np.isfinite(array)) or np.any(array == 0):
            raise FitError("a response is zero or not finite")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must rise and be positive")
    return (frequency, *arrays)


def _solve(columns, target, weight):
    matrix = np.array(columns).T * weight[:, None]
    right = target * weight
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([right.real, right.imag]), rcond=None)
    return solution


@dataclasses.dataclass
class Rational:
    gain: float
    zeros_hz: np.ndarray
    poles_hz: np.ndarray
    error: float

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        value = np.full(s.shape, self.gain, dtype=complex)
        for zero in self.zeros_hz:
            value *= 1 + s / (2 * np.pi * zero)
        for pole in self.poles_hz:
            value /= 1 + s / (2 * np.pi * pole)
        return value


def rational(frequency, response, zeros, poles, iterations=20):
    """Gain, zeros and poles of a response, by Sanathanan-Koerner iteration.

    A zero or pole at f Hz is the root s = -2 pi f, so a negative frequency
    lies in the right half-plane. The error is the largest relative one.
    """
    frequency, response = _checked(frequency, response)
    s = 1j * frequency / SCALE_HZ
    denominator = np.ones_like(response)
    for _ in range(iterations):
        columns = [s**k for k in range(zeros + 1)] + [-response * s**k for k in range(1, poles + 1)]
        solution = _solve(columns, response, 1 / np.abs(denominator * response))
        numerator = solution[:zeros + 1]
        coefficients = np.concatenate([[1.0], solution[zeros + 1:]])
        denominator = np.polyval(coefficients[::-1], s)
    fitted = np.polyval(numerator[::-1], s) / denominator
    zero_roots = np.roots(numerator[::-1]) if zeros else np.array([])
    pole_roots = np.roots(coefficients[::-1])
    if np.any(np.abs(zero_roots.imag) > 1e-9 * np.abs(zero_roots)) or \
            np.any(np.abs(pole_roots.imag) > 1e-9 * np.abs(pole_roots)):
        raise FitError("the fit gives complex roots, which the model does not carry")
    return Rational(float(numerator[0]), np.sort(-zero_roots.real * SCALE_HZ),
                    np.sort(-pole_roots.real * SCALE_HZ), float(np.max(np.abs(fitted / response - 1))))


# ----------------------------------------------------------------------------
# Physical fits
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Equalizer:
    r1: float
    r2: float
    ceq: float
    error: float

    def load(self, frequency, c1):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return 1 / (self.r1 / (1 + s * self.r1 * c1) + self.r2 / (1 + s * self.r2 * self.ceq))


def equalizer(frequency, transfer, c1):
    """R1, R2 and the eq_out capacitance from eq_out / pre_out, given C1.

    The network gives R2/(R1+R2) (1 + s R1 C1) / (1 + s (R1||R2)(C1+Ceq)), so
    its voltage transfer fixes every element once one is known.
    """
    fit = rational(frequency, transfer, 1, 1)
    ratio = fit.gain
    if not 0 < ratio < 1 or c1 <= 0:
        raise FitError(f"equalizer ratio {ratio:.4g} is not a divider")
    (zero,), (pole,) = fit.zeros_hz, fit.poles_hz
    if not 0 < zero < pole:
        raise FitError("the equalizer's zero must lie below its pole")
    r1 = 1 / (2 * np.pi * zero * c1)
    r2 = ratio * r1 / (1 - ratio)
    ceq = 1 / (2 * np.pi * pole * (r1 * r2 / (r1 + r2))) - c1
    if ceq < 0:
        raise FitError("negative capacitance at eq_out")
    return Equalizer(r1, r2, ceq, fit.error)


@dataclasses.dataclass
class Preamp:
    gm: float
    go: float
    cpre: float
    error: float


def preamp(frequency, gain, load):
    """gm, output conductance and capacitance of pre_out from pre_out / gate.

    -1/gain = (go + s cpre + load) / gm is linear in 1/gm, go/gm and cpre/gm.
    """
    frequency, gain, load = _checked(frequency, gain, load)
    s = 2j * np.pi * frequency
    target = -1 / gain
    inverse_gm, go_over, cpre_over = _solve([load, np.ones_like(s), s], target, 1 / np.abs(target))
    if inverse_gm <= 0 or go_over <= 0:
        raise FitError("the preamplifier fit gives a negative gm or output conductance")
    gm = 1 / inverse_gm
    fitted = -gm / (gm * go_over + s * gm * cpre_over + load)
    return Preamp(gm, gm * go_over, gm * cpre_over, float(np.max(np.abs(fitted / gain - 1))))


@dataclasses.dataclass
class InputNode:
    rr: float
    capacitance: float
    cgd: float
    error: float


def input_node(frequency, impedance, gain):
    """Return resistor, shunt capacitance and Cgd from the gate's impedance.

    The photocurrent leaves the node, so the impedance is negative at DC. The
    admittance is 1/Rr + s C + s Cgd (1 - A), where A is the gate-to-pre_out gain.
    """
    frequency, impedance, gain = _checked(frequency, impedance, gain)
    s = 2j * np.pi * frequency
    admittance = -1 / impedance
    conductance, capacitance, cgd = _solve([np.ones_like(s), s, s * (1 - gain)], admittance,
                                           1 / np.abs(admittance))
    if conductance <= 0 or capacitance <= 0 or cgd < 0:
        raise FitError("the input node fit gives a negative element")
    fitted = conductance + s * capacitance + s * cgd * (1 - gain)
    return InputNode(1 / conductance, capacitance, cgd, float(np.max(np.abs(fitted / admittance - 1))))


@dataclasses.dataclass
class Reference:
    rf: float
    cx: float
    error: float


def reference(frequency, ratio, cf, plateau=(1e6, 10e6)):
    """Filter resistor and the coupling from eq_out, from ref / eq_out, given CF.

    ref / eq_out = s Rf Cx / (1 + s Rf (Cf + Cx)), a high-pass whose plateau
    is Cx / (Cf + Cx). Only magnitudes are fitted, because the replica's own
    path through vb_in adds to ref below the corner, and the input pair's tail
    delays it above the plateau.
    """
    frequency, ratio = _checked(frequency, ratio)
    magnitude = np.abs(ratio)
    flat = (frequency >= plateau[0]) & (frequency <= plateau[1])
    if np.count_nonzero(flat) < 3:
        raise FitError("too few points on the reference plateau")
    share = float(np.median(magnitude[flat]))
    below = np.nonzero((frequency < plateau[0]) & (magnitude < share / np.sqrt(2)))[0]
    if not 0 < share < 1 or below.size == 0 or below[-1] + 1 >= frequency.size:
        raise FitError("the reference gives no high-pass corner in the band")
    k = below[-1]
    corner = float(np.exp(np.interp(share / np.sqrt(2), magnitude[k:k + 2], np.log(frequency[k:k + 2]))))
    tau = 1 / (2 * np.pi * corner)
    cx = cf * share / (1 - share)
    rf = tau / (cf + cx)
    x = frequency * 2 * np.pi * tau
    fitted = share * x / np.sqrt(1 + x**2)
    error = float(np.max(np.abs(fitted[frequency <= plateau[1]] / magnitude[frequency <= plateau[1]] - 1)))
    return Reference(rf, cx, error)


def polynomial(drop, change, degree=5):
    """Coefficients p1 .. pn of change = sum p_k drop^k, with no constant term."""
    drop = np.asarray(drop, dtype=float)
    change = np.asarray(change, dtype=float)
    if drop.shape != change.shape or drop.size < degree + 2 or not np.all(np.isfinite(drop * change)):
        raise FitError("the sweep is too short or garbled for the polynomial")
    basis = np.array([drop**k for k in range(1, degree + 1)]).T
    coefficients, *_ = np.linalg.lstsq(basis, change, rcond=None)
    error = float(np.max(np.abs(basis @ coefficients - change)))
    return [float(c) for c in coefficients], error


@dataclasses.dataclass
class Limiter:
    gain: float
    offset: float
    limit: float
    error: float


def limiter(difference, output, limits=np.geomspace(0.2, 20, 200)):
    """Gain, offset and limit of output = limit tanh(gain (difference - offset) / limit)."""
    difference = np.asarray(difference, dtype=float)
    output = np.asarray(output, dtype=float)
    if difference.shape != output.shape or difference.size < 5 or not np.all(np.isfinite(difference * output)):
        raise FitError("the post-amplifier sweep is too short or garbled")
    best = None
    for limit in limits:
        if np.max(np.abs(output)) >= 0.98 * limit:
            continue
        linear = limit * np.arctanh(output / limit)
        slope, intercept = np.polyfit(difference, linear, 1)
        fitted = limit * np.tanh((slope * difference + intercept) / limit)
        error = float(np.max(np.abs(fitted - output)))
        if best is None or error < best.error:
            best = Limiter(float(slope), float(-intercept / slope), float(limit), error)
    if best is None:
        raise FitError("the output exceeds every limit tried")
    return best
