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
POWER_DOWN = (2.0e-6, 3.0e-6)


def average(times, values, window):
    inside = (times >= window[0]) & (times <= window[1])
    if inside.sum() < 10:
        raise ValueError("too few points in the averaging window")
    return float(np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def supply_current(name, vdd, light, pd_wave, window):
    body = harness.circuit(vdd, EQ_CODE, SLICE_CODE, light, pd_wave=pd_wave)
    control = ["save i(vsupply)", f"tran 0.2n {window[1]:g} 0 0.5n",
               "let supply = -i(vsupply)", f"wrdata {name}.txt supply"]
    spice.run(name, spice.deck(f"supply bench, {name}", body, "\n".join(control)))
    _, _, folder = spice.environment()
    data = spice.table(folder / f"{name}.txt")
    return average(data[:, 0], data[:, 1], window)


def main():
    vdd = spice.supply()
    bits = np.tile(eye.prbs7(127), 2)[:200]
    light = harness.light_pwl(bits, np.full(bits.size, 0.2e-6), 2.2e-6)
    active = supply_current("active", vdd, light, None, ACTIVE)

    # held in power-down from the start, with the clock running
    asleep = supply_current("power_down", vdd, "iph pd_in 0 dc 0", f"dc {vdd:g}", POWER_DOWN)
    print(f"active_ma = {active * 1e3:.4f}")
    print(f"active_mw = {active * vdd * 1e3:.4f}")
    print(f"pd_ua = {asleep * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, procedure.TrimError, ValueError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
