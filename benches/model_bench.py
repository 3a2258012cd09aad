# ============================================================================
# model_bench.py               channel model against the transistors
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import channel, extract  # noqa: E402
from trim import procedure, receive, spice  # noqa: E402


def compare(vdd, eq_code, slice_code):
    params = extract.extract(vdd, eq_code, slice_code)
    params.report()

    pattern = procedure.standard_pattern(procedure.CONFIRM_START)
    times, latch, _, extras = pattern.simulate("model_transistors", vdd, eq_code, slice_code, receive.LATCH_INPUT,
                                               extra=("v(clk)",), held=True)
    transistors = {}
    for name in ("0u2", "1u"):
        transistors[name] = channel.eye_at_edges(pattern, times, latch, extras["v(clk)"], vdd,
                                                 "iso_" + name, "prbs_" + name)
    times, latch, clock = channel.simulate("model_channel", params, pattern.light(), pattern.stop, vdd)
    model = {}
    for name in ("0u2", "1u"):
        model[name] = channel.eye_at_edges(pattern, times, latch, clock, vdd, "iso_" + name, "prbs_" + name)

    print(f"transistor_eye_0u2_pct = {transistors['0u2']:.2f}")
    print(f"model_eye_0u2_pct = {model['0u2']:.2f}")
    print(f"transistor_eye_1u_pct = {transistors['1u']:.2f}")
    print(f"model_eye_1u_pct = {model['1u']:.2f}")
    print(f"eye_error_1u_pts = {abs(model['1u'] - transistors['1u']):.2f}")
    print(f"eye_error_pts = {abs(model['0u2'] - transistors['0u2']):.2f}")


def main():
    vdd = spice.supply()
    trim = procedure.production_trim()
    print(f"eq_code = {trim.eq_code}")
    print(f"slice_code = {trim.slice_code}")
    compare(vdd, trim.eq_code, trim.slice_code)


if __name__ == "__main__":
    try:
        main()
    except extract.FAILURES as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
