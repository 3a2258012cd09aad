# ============================================================================
# channel.py                   transients of the channel model
# ============================================================================

import numpy as np

from trim import eye, harness, spice, waves

# the clock edge nearest each bit must lie within a quarter bit of its instant
EDGE_TOLERANCE = harness.BIT_TIME / 4


def simulate(name, params, light, stop, vdd, noise=None, seed=1):
    """Latch input of the model and its clock, on the same light as the transistors.

    noise holds source lines added at the input node, if any, and seed starts
    ngspice's random generator for them.
    """
    lines = [
        f"* {name}, channel model",
        # trrandom draws its values while the deck is read, so a seed set in
        # the control block comes too late
        f".options seed={seed}",
        params.model_card("channel"),
        "nchannel pd_in lat_p lat_n 0 channel",
        light,
        harness.clock_source(vdd),
        "rclk clk_pin clk 100",
        "cclk clk 0 5f",
    ]
    if noise:
        lines.append(noise)
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 0.2n {stop:.6g} 0 0.5n",
        "let latch = v(lat_p) - v(lat_n)",
        f"wrdata {name}_wave.txt latch v(clk)",
        ".endc",
        ".end",
        "",
    ]
    spice.run(name, "\n".join(lines), minutes=30)
    _, _, folder = spice.environment()
    data = spice.table(folder / f"{name}_wave.txt")
    if data.shape[1] != 4:
        raise spice.SimulationError(f"{name}_wave.txt is garbled")
    return data[:, 0], data[:, 1], data[:, 3]


def sampled(times, signal, clock, vdd, start, count):
    """The signal at the clock's rising edge that belongs to each bit."""
    edges = waves.rising_edges(times, clock, vdd / 2)
    wanted = harness.sample_times(start, count)
    return np.interp(waves.nearest_edges(edges, wanted, EDGE_TOLERANCE), times, signal)


def eye_at_edges(pattern, times, signal, clock, vdd, isolated, prbs):
    """Eye opening over the isolated pulse, each bit taken at its clock edge."""
    iso = pattern.section(isolated)
    baseline, peak = sampled(times, signal, clock, vdd, iso.start - harness.BIT_TIME, 2)
    section = pattern.section(prbs)
    values = sampled(times, signal, clock, vdd, section.start, section.bits.size)
    return eye.eye_opening(values, section.bits, peak, baseline)
