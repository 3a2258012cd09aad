# ============================================================================
# supply_bench.py              supply power active and in power-down
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import eye, harness, procedure, spice  # noqa: E402

# power is not code-sensitive: a mid-range equalizer code and the nominal slicing code
EQ_CODE = 13
SLICE_CODE = 59
ACTIVE = (3.0e-6, 5.5e-6)
POWER_DOWN_AT = 6.0e-6
POWER_DOWN = (8.0e-6, 9.0e-6)


def average(times, values, window):
    inside = (times >= window[0]) & (times <= window[1])
    if inside.sum() < 10:
        raise ValueError("too few points in the averaging window")
    return float(np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def main():
    vdd = spice.supply()
    bits = np.tile(eye.prbs7(127), 4)[:400]
    light = harness.light_pwl(bits, np.full(bits.size, 0.2e-6), 2.2e-6)
    release = harness.PD_RELEASE
    pd_wave = (f"pwl(0 {vdd:g} {release:g} {vdd:g} {release + 200e-12:g} 0 "
               f"{POWER_DOWN_AT:g} 0 {POWER_DOWN_AT + 200e-12:g} {vdd:g})")
    body = harness.circuit(vdd, EQ_CODE, SLICE_CODE, light, pd_wave=pd_wave)
    control = ["save i(vsupply)", f"tran 0.2n {POWER_DOWN[1]:g} 0 0.5n",
               "let supply = -i(vsupply)", "wrdata supply.txt supply"]
    spice.run("supply", spice.deck("supply bench, active then power-down", body, "\n".join(control)))
    _, _, folder = spice.environment()
    data = spice.table(folder / "supply.txt")
    times, current = data[:, 0], data[:, 1]
    active = average(times, current, ACTIVE)
    asleep = average(times, current, POWER_DOWN)
    print(f"active_ma = {active * 1e3:.4f}")
    print(f"active_mw = {active * vdd * 1e3:.4f}")
    print(f"pd_ua = {asleep * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, procedure.TrimError, ValueError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
