# ============================================================================
# function_bench.py            retimed bits against PRBS7, codes held
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import harness, procedure, receive, spice  # noqa: E402


def main():
    vdd = spice.supply()
    temperature = spice.temperature()

    trim = procedure.production_trim()
    print(f"trim: eq code {trim.eq_code}, slice code {trim.slice_code}, window {trim.window_pct:.1f}%")
    print(f"codes held at {vdd:g} V and {temperature:g} C, clock {harness.CLOCK_PHASE * 1e9:.2f} ns "
          "after the light's bit edge")

    # margins from the latch's own trip point
    trip = receive.trip_level(vdd, trim.eq_code, trim.flip_code)
    print(f"latch trips at {trip * 1e3:.3f} mV at its input, midway between slicing codes {trim.flip_code - 1} "
          f"and {trim.flip_code} in the dark")
    result = receive.receive("function", vdd, trim, trip)
    print(f"errors at 0.2 uA: {result.errors_0u2}, at 1 uA: {result.errors_1u}")
    quiet = receive.levels("function_levels", vdd, trim, trip)
    print(f"clock held low: every bit right from {quiet.early_ns:.1f} to {quiet.late_ns:.1f} ns after the bit edge")
    kick, section = receive.largest_change(result.before_edge, quiet.before_edge)
    print(f"clocked against clock held low, {receive.BEFORE_EDGE * 1e9:.1f} ns before the clock edge: "
          f"up to {kick * 1e3:.3f} mV apart (in {section})")
    margin = min(result.edge_margin_mv, quiet.aperture_margin_mv)

    # both noise figures are estimates: .noise at the latch input, and the latch's own from its sizes
    channel = receive.latch_input_noise(vdd, trim.eq_code, trim.slice_code)
    latch = receive.latch_noise(temperature)
    sigma = math.hypot(channel, latch)
    print(f"latch-input noise {channel * 1e3:.3f} mV rms from .noise, 10 kHz to 500 MHz (estimate)")
    print(f"latch's own input noise {latch * 1e3:.3f} mV rms (estimate)")

    print(f"threshold_mv = {trim.threshold_mv:.2f}")
    print(f"latch_offset_mv = {trim.latch_offset_mv:.2f}")
    print(f"residual_offset_na = {trim.residual_na:.2f}")
    print(f"window_pct = {quiet.window_pct:.1f}")
    print(f"trip_mv = {trip * 1e3:.3f}")
    print(f"edge_margin_mv = {result.edge_margin_mv:.3f}")
    print(f"aperture_margin_mv = {quiet.aperture_margin_mv:.3f}")
    print(f"margin_mv = {margin:.3f}")
    print(f"noise_mv = {sigma * 1e3:.3f}")
    print(f"noise_margin = {margin / (sigma * 1e3):.2f}")
    print(f"sampling_window_ns = {quiet.sampling_window_ns:.2f}")
    print(f"bit_errors = {result.bit_errors}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, procedure.TrimError, ValueError) as error:
        print(f"function: {error}", file=sys.stderr)
        sys.exit(1)
