# ============================================================================
# noise_bench.py               effective input noise after production trim
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import personick, procedure, receive, spice  # noqa: E402

BIT_RATE = 50e6


def instance(name, vectors):
    """Instance path of a device's total noise vector; None for generators and sums."""
    if not name.startswith(("onoise.", "onoise_")) or name in ("onoise_spectrum", "onoise_total"):
        return None
    if any(name.startswith(other + "." ) or name.startswith(other + "_")
           for other in vectors if other != name and other.startswith("onoise")):
        return None
    # type letter first, the kit's inner element last
    parts = name[len("onoise."):].split(".")
    return ".".join(parts[1:-1])


def main():
    vdd = spice.supply()
    # the slicing code does not bear on the noise, so only the equalizer is trimmed
    with spice.production_condition() as production_vdd:
        eq_code, _, _ = procedure.equalizer_code(production_vdd)
    print(f"trim: eq code {eq_code} held at the corner, slice code {procedure.CENTRE_CODE}")

    # KLU breaks .noise, so the default solver is used
    vectors = receive.latch_noise_run("noise", "noise bench, .noise of the trimmed macro", vdd, eq_code,
                                      procedure.CENTRE_CODE, 100e6)
    frequency = vectors["frequency"]
    total = vectors["inoise_spectrum"]
    gain = vectors["onoise_spectrum"] / total
    ieff = personick.effective_current(frequency, total, BIT_RATE)
    check = personick.direct_current(frequency, total, BIT_RATE)

    # each device's share of the mean square, R4
    shares = {}
    for name, values in vectors.items():
        device = instance(name, vectors)
        if device:
            shares[device] = shares.get(device, 0.0) + values / gain
    print("noise shares of the effective input current (mean square), largest first:")
    contributions = []
    for name, density in shares.items():
        try:
            part = personick.effective_current(frequency, np.maximum(density, 0), BIT_RATE) ** 2
        except ValueError:
            part = 0.0
        contributions.append((part, name))
    contributions.sort(reverse=True)
    for part, name in contributions[:25]:
        print(f"  {name:60s} {np.sqrt(part) * 1e9:7.3f} nA  {100 * part / ieff**2:6.2f} %")
    print(f"  ({len(contributions)} devices, {100 * sum(p for p, _ in contributions) / ieff**2:.1f} % accounted)")
    print(f"ieff_direct_na = {check * 1e9:.3f}")
    print(f"ieff_na = {ieff * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, procedure.TrimError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
