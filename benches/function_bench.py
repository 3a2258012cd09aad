# ============================================================================
# function_bench.py            retimed bits against PRBS7 after trim
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import procedure, receive, spice  # noqa: E402


def main():
    vdd = spice.supply()
    trim = procedure.production_trim(vdd)
    print(f"trim: eq code {trim.eq_code}, slice code {trim.slice_code}, "
          f"sampling {trim.sample_delay * 1e9:.2f} ns after each bit start")
    result = receive.receive("function", vdd, trim)
    print(f"errors at 0.2 uA: {result.errors_0u2}, at 1 uA: {result.errors_1u}")
    print(f"threshold_mv = {trim.threshold_mv:.2f}")
    print(f"window_pct = {trim.window_pct:.1f}")
    print(f"latch_offset_mv = {trim.latch_offset_mv:.2f}")
    print(f"residual_offset_na = {trim.residual_na:.2f}")
    print(f"margin_mv = {result.margin_mv:.3f}")
    print(f"bit_errors = {result.bit_errors}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, procedure.TrimError, ValueError) as error:
        print(f"function: {error}", file=sys.stderr)
        sys.exit(1)
