# ============================================================================
# model_records.py             long records on the channel model
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import channel, extract, fit  # noqa: E402
from trim import eye, harness, personick, procedure, receive, spice  # noqa: E402

AMPLITUDES = [0.1e-6, 0.15e-6, 0.2e-6, 0.3e-6, 0.5e-6, 0.7e-6, 1.0e-6, 1.4e-6, 2.0e-6]
# the DC sweep reaches the gate drop of 2 uA held for several bits
SWEEP_HIGH = 3.2e-6
NOISE_BAND = (1e6, 100e6)
NOISE_STEP = 1e-9
NOISE_SEED = 11
NOISE_BITS = 127 * 64
# the f^2 part of the input noise enters through this capacitor from a noise
# voltage; the series resistor rounds its steps, with a corner at 800 MHz
NOISE_COUPLING = 10e-15
NOISE_SERIES = 20e3
QUIET = [0] * 24


def label(amplitude):
    return f"{amplitude * 1e6:.2f}".replace(".", "u")


def amplitude_record(vdd, params):
    prbs = list(eye.prbs7(127))
    sections = []
    for amplitude in AMPLITUDES:
        name = label(amplitude)
        sections += [(f"lead_{name}", QUIET, 0.0), (f"iso_{name}", [1] + QUIET, amplitude),
                     (f"prbs_{name}", prbs, amplitude)]
    pattern = procedure.Pattern(sections, procedure.CONFIRM_START)
    times, latch, clock = channel.simulate("records_amplitude", params, pattern.light(), pattern.stop, vdd)
    print("eye over the photocurrent, one trim, model:")
    for amplitude in AMPLITUDES:
        name = label(amplitude)
        opening = channel.eye_at_edges(pattern, times, latch, clock, vdd, f"iso_{name}", f"prbs_{name}")
        print(f"eye_{name}_pct = {opening:.2f}")


def code_record(vdd, params, eq_code, slice_code):
    control = []
    for code in range(32):
        control += procedure.alter_code("eq", code, 5, vdd)
        control += ["ac dec 20 10k 100meg",
                    f"wrdata records_ac_{code}.txt v(xrx.xfe.pre_out) v(xrx.eq_out)",
                    "destroy all"]
    procedure.small_signal("records_codes", "model records, equalizer of every code", vdd, eq_code, slice_code,
                           control)
    _, _, folder = spice.environment()
    pattern = procedure.standard_pattern(procedure.CONFIRM_START)
    print("eye over the equalizer codes at 0.2 uA, model:")
    for code in range(32):
        data = spice.table(folder / f"records_ac_{code}.txt")
        if data.shape[1] != 6:
            raise extract.ExtractionError(f"records_ac_{code}.txt is garbled")
        transfer = (data[:, 4] + 1j * data[:, 5]) / (data[:, 1] + 1j * data[:, 2])
        network = fit.equalizer(data[:, 0], transfer, params["c1"])
        divided = params["vpre0"] * network.r2 / (network.r1 + network.r2)
        coded = params.replaced(r1=network.r1, r2=network.r2, ceq=network.ceq, veq0=divided)
        times, latch, clock = channel.simulate(f"records_code_{code}", coded, pattern.light(), pattern.stop, vdd)
        opening = channel.eye_at_edges(pattern, times, latch, clock, vdd, "iso_0u2", "prbs_0u2")
        print(f"  code {code:2d}: r1 {network.r1 / 1e3:7.2f} kohm, zero {network.r1 * params['c1'] * 1e9:6.2f} ns")
        print(f"eye_code_{code:02d}_pct = {opening:.2f}")


def input_noise(vdd, eq_code, slice_code):
    """Input noise density of the trimmed macro, as white and f^2 parts."""
    vectors = receive.latch_noise_run("records_noise", "model records, .noise of the trimmed macro", vdd, eq_code,
                                      slice_code, 100e6, "inoise_spectrum")
    frequency, density = vectors["frequency"], vectors["inoise_spectrum"]
    ieff = personick.effective_current(frequency, density, 1 / harness.BIT_TIME)
    inside = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    scaled = (frequency[inside] / NOISE_BAND[1]) ** 2
    basis = np.array([np.ones_like(scaled), scaled]).T
    weight = 1 / density[inside]
    (white, top), *_ = np.linalg.lstsq(basis * weight[:, None], density[inside] * weight, rcond=None)
    if white <= 0 or top <= 0:
        raise extract.ExtractionError("the input noise density gives no white and f^2 parts")
    error = float(np.max(np.abs(basis @ [white, top] / density[inside] - 1)))
    return white, top / (2 * np.pi * NOISE_BAND[1]) ** 2, ieff, error


def noise_record(vdd, params, trim):
    white, squared, ieff, error = input_noise(vdd, trim.eq_code, trim.slice_code)
    sigma_current = np.sqrt(white / (2 * NOISE_STEP))
    sigma_voltage = np.sqrt(squared / NOISE_COUPLING**2 / (2 * NOISE_STEP))
    top = np.sqrt(squared) * 2 * np.pi * NOISE_BAND[1]
    print(f"input noise: {np.sqrt(white) * 1e12:.3f} pA/rtHz white and an f^2 part of {top * 1e12:.3f} pA/rtHz "
          f"at {NOISE_BAND[1] / 1e6:.0f} MHz, within {error:.1%} from 1 to 100 MHz; Personick {ieff * 1e9:.2f} nA")

    bits = np.tile(eye.prbs7(127), NOISE_BITS // 127)
    pattern = procedure.Pattern([("lead", QUIET, 0.0), ("long", bits, procedure.SENSITIVITY)],
                                procedure.CONFIRM_START)
    noise = "\n".join([
        f"inoise pd_in 0 dc 0 trrandom(2 {NOISE_STEP:g} 0 {sigma_current:.6g} 0)",
        f"vnoise noise_drive 0 dc 0 trrandom(2 {NOISE_STEP:g} 0 {sigma_voltage:.6g} 0)",
        f"rnoise noise_drive noise_series {NOISE_SERIES:g}",
        f"cnoise noise_series pd_in {NOISE_COUPLING:g}"])
    section = pattern.section("long")
    levels = {}
    for name, extra in (("quiet", None), ("noisy", noise)):
        times, latch, clock = channel.simulate(f"records_{name}", params, pattern.light(), pattern.stop, vdd,
                                               noise=extra, seed=NOISE_SEED)
        levels[name] = channel.sampled(times, latch, clock, vdd, section.start, bits.size)
    deviation = np.std(levels["noisy"] - levels["quiet"])
    threshold = receive.TRIP_LEVEL
    errors = int(np.count_nonzero((levels["noisy"] > threshold) != (bits == 1)))
    margin = eye.eye_margin(levels["quiet"], bits, threshold)
    print(f"noise_bits = {bits.size}")
    print(f"noise_rms_mv = {deviation * 1e3:.3f}")
    print(f"noise_margin_sigma = {margin / deviation:.2f}")
    print(f"noise_bit_errors = {errors}")


def main():
    vdd = spice.supply()
    trim = procedure.production_trim()
    print(f"trim: eq code {trim.eq_code}, slice code {trim.slice_code}")
    params = extract.extract(vdd, trim.eq_code, trim.slice_code, sweep_high=SWEEP_HIGH)
    params.report()
    amplitude_record(vdd, params)
    code_record(vdd, params, trim.eq_code, trim.slice_code)
    noise_record(vdd, params, trim)


if __name__ == "__main__":
    try:
        main()
    except extract.FAILURES as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
