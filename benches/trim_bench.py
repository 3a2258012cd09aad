# ============================================================================
# trim_bench.py                eye openings with the trim's codes held
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import procedure, receive, spice  # noqa: E402


def main():
    vdd = spice.supply()
    trim = procedure.production_trim()
    ripple = ", ".join(f"{value:.2f}" for value in trim.flatness_db)
    print(f"flatness by code, dB: {ripple}")
    print(f"eq_code = {trim.eq_code}")
    print(f"slice_code = {trim.slice_code}")
    print(f"zt_kohm = {trim.zt_ohm / 1e3:.1f}")
    print(f"confirm_eye_pct = {trim.confirm_eye_pct:.1f}")
    print(f"confirm_window_pct = {trim.window_pct:.1f}")
    print(f"threshold_mv = {trim.threshold_mv:.2f}")
    print(f"flip_code = {trim.flip_code}")
    print(f"latch_offset_mv = {trim.latch_offset_mv:.2f}")
    print(f"residual_offset_na = {trim.residual_na:.2f}")

    # the corner's own supply and temperature from here on
    result = receive.receive("eye", vdd, trim)
    print(f"eye_0u2_pct = {result.eye_0u2_pct:.2f}")
    print(f"eye_1u_pct = {result.eye_1u_pct:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, procedure.TrimError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
