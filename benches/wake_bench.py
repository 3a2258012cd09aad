# ============================================================================
# wake_bench.py                power-down release to correct bits
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import eye, harness, procedure, receive, spice, waves  # noqa: E402

AMPLITUDE = 0.2e-6
SETTLED_BITS = 40
EXTRA = ("v(xrx.ref)", "v(xrx.settle)", "v(xrx.fast)")


def first_good_bit(received, sent):
    """Index of the first bit after which every bit is right, or None."""
    wrong = np.nonzero(received != sent)[0]
    first = 0 if wrong.size == 0 else int(wrong[-1]) + 1
    return first if received.size - first >= SETTLED_BITS else None


def wake_run(name, vdd, trim, stop, **fixture):
    """Light runs from t = 0, through power-down; returns the time of the first good bit, its margin and the traces."""
    bits = np.tile(eye.prbs7(127), 3)[: int(stop / harness.BIT_TIME)]
    light = harness.light_pwl(bits, np.full(bits.size, AMPLITUDE), 0.0)
    sent = procedure.Pattern([("all", bits, AMPLITUDE)], data_start=0.0)
    times, latch, dout, traces = sent.simulate(name, vdd, trim.eq_code, trim.slice_code, receive.LATCH_INPUT,
                                              extra=EXTRA, light=light, **fixture)
    traces["time"] = times
    decisions = harness.sample_times(0.0, bits.size)
    reads = decisions + harness.BIT_TIME / 2
    keep = reads < times[-1]
    received = eye.logic_levels(np.interp(reads[keep], times, dout), vdd)
    first = first_good_bit(received, bits[keep])
    if first is None:
        return None, None, traces
    # margin of the latch input over the correct run, an analog figure beside the time
    settled = slice(first, int(keep.sum()))
    margin = eye.eye_margin(np.interp(decisions[keep][settled], times, latch), bits[keep][settled])
    return float(reads[first]), margin, traces


def reference_error(vdd, release, traces):
    """ref's distance from its settled level when settle falls, and settle's hold after fast.

    ref ripples with the pattern and sits a little away from its dark
    operating point while the macro receives, so both levels are means over
    whole clock cycles of the same run: the first ten cycles after settle
    falls, which hold the settle switch's charge injection, and the last 50
    cycles of the run.
    """
    times = traces["time"]
    fast_low = waves.falling_edge(times, traces["v(xrx.fast)"], vdd / 2, release)
    settle_low = waves.falling_edge(times, traces["v(xrx.settle)"], vdd / 2, release)
    if fast_low is None or settle_low is None:
        raise ValueError("fast or settle never fell in the wake run")
    ref = traces["v(xrx.ref)"]
    before = waves.mean_over(times, ref, settle_low, settle_low + 10 * harness.BIT_TIME)
    final = waves.mean_over(times, ref, times[-1] - 50 * harness.BIT_TIME, times[-1])
    if times[-1] - settle_low < 1.5e-6:
        raise ValueError("the wake run ends less than 1.5 us after settle falls")
    error = before - final
    print(f"fast fell at {(fast_low - release) * 1e9:.0f} ns and settle at {(settle_low - release) * 1e9:.0f} ns "
          "after release")
    print(f"settle_hold_ns = {(settle_low - fast_low) * 1e9:.1f}")
    print(f"ref_error_uv = {abs(error) * 1e6:.2f}")


def main():
    vdd = spice.supply()
    trim = procedure.production_trim()
    print(f"trim: eq code {trim.eq_code}, slice code {trim.slice_code}, held at the corner")
    release = harness.PD_RELEASE
    stop = release + 3.4e-6
    good, margin, traces = wake_run("wake", vdd, trim, stop)
    reference_error(vdd, release, traces)
    if good is None:
        # the run's length is then a lower bound, and it fails the row as it should
        print("bits were still wrong at the end of the run: wake_us is a lower bound")
        print(f"wake_us = {(stop - release) * 1e6:.3f}")
        return
    print(f"first bit of the correct run read at {good * 1e6:.3f} us")

    # supply ramp with pd held low, at the typical corner only and not again in its mismatch samples
    if os.environ.get("SIGNOFF_CORNER") == "tt" and not os.environ.get("SIGNOFF_SEED"):
        ramp = 2e-6
        wave = f"pwl(0 0 {ramp:g} {vdd:g})"
        settled, _, _ = wake_run("wake_ramp", vdd, trim, ramp + 3.4e-6, supply_wave=wave, pd_wave="dc 0")
        figure = -1.0 if settled is None else (settled - ramp) * 1e6
        print(f"ramp_wake_us = {figure:.3f}")
    print(f"margin_mv = {margin * 1e3:.3f}")
    print(f"wake_us = {(good - release) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, procedure.TrimError, ValueError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
