# ============================================================================
# harness.py                   test fixture around the TELOQ macro
# ============================================================================

import numpy as np

BIT_TIME = 20e-9
EDGE = 150e-12
LIGHT_EDGE = 1e-9
PD_RELEASE = 100e-9
# rising clock edge after the start of the light's bit edge, the system's phase
CLOCK_PHASE = 19.4e-9
TESTER_LOAD = "10p"
# pd held low, for operating points, AC and noise
AWAKE = "dc 0"
# photocurrent as the AC input, and dark with no AC input
AC_LIGHT = "iph pd_in 0 dc 0 ac 1"
NO_LIGHT = "iph pd_in 0 dc 0"
# tighter tolerances, a second try for an operating point that fell back
TIGHT = "\n.options abstol=1e-11 vntol=1e-5"


def code_sources(prefix, code, bits, vdd):
    if not 0 <= code < 2**bits:
        raise ValueError(f"{prefix} code {code} out of range")
    lines = []
    for bit in range(bits - 1, -1, -1):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"v{prefix}{bit} {prefix}{bit}_pin 0 dc {level:g}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_pin {prefix}{bit} 1k")
    return lines


def light_pwl(bits, amplitudes, start):
    """Photocurrent corners for a bit pattern, one amplitude per bit, 1 ns edges."""
    points = [(0.0, 0.0), (start, 0.0)]
    level = 0.0
    for index, (bit, amplitude) in enumerate(zip(bits, amplitudes)):
        target = amplitude if bit else 0.0
        edge_time = start + index * BIT_TIME
        if target != level:
            points.append((edge_time, level))
            points.append((edge_time + LIGHT_EDGE, target))
            level = target
    points.append((start + len(bits) * BIT_TIME + LIGHT_EDGE, level))
    text = " ".join(f"{t:.6g} {i:.6g}" for t, i in points)
    return f"{AC_LIGHT} pwl({text})"


def clock_source(vdd, phase=CLOCK_PHASE):
    """Clock pulse whose rising edges fall on t = k * 20 ns + phase."""
    delay = phase % BIT_TIME
    high = BIT_TIME / 2 - EDGE
    return f"vclk clk_pin 0 pulse(0 {vdd:g} {delay:.6g} {EDGE:g} {EDGE:g} {high:.6g} {BIT_TIME:g})"


def circuit(vdd, eq_code, slice_code, light=AC_LIGHT, phase=CLOCK_PHASE,
            pd_wave=None, supply_wave=None, clock=True, test=False):
    """Fixture netlist; the clock rises at t = k * 20 ns + phase, or is held low; test selects test mode."""
    supply = supply_wave or f"dc {vdd:g}"
    pd_source = pd_wave or f"pwl(0 {vdd:g} {PD_RELEASE:g} {vdd:g} {PD_RELEASE + 200e-12:g} 0)"
    lines = [
        "* supply and macro",
        f"vsupply vdd 0 {supply}",
        "xrx vdd 0 pd_in clk pd eq4 eq3 eq2 eq1 eq0",
        "+ slice7 slice6 slice5 slice4 slice3 slice2 slice1 slice0 dout ready test test_p test_n teloq_rx",
        "",
        "* photodiode, 1 pF and 1 nA dark current with its shot noise",
        "dpd 0 pd_in photodiode",
        ".model photodiode d is=1n cjo=1p m=0 eg=0 xti=0",
        light,
        "",
        "* clock and power-down through their source impedance",
        clock_source(vdd, phase) if clock else "vclk clk_pin 0 dc 0",
        "rclk clk_pin clk 100",
        f"vpd pd_pin 0 {pd_source}",
        "rpd pd_pin pd 1k",
        f"vtest test_pin 0 dc {vdd if test else 0:g}",
        "rtest test_pin test 1k",
        "",
        "* static codes",
        *code_sources("eq", eq_code, 5, vdd),
        *code_sources("slice", slice_code, 8, vdd),
        "",
        "* output loads",
        "cdout dout 0 20f",
        "cready ready 0 20f",
        f"ctest_p test_p 0 {TESTER_LOAD}",
        f"ctest_n test_n 0 {TESTER_LOAD}",
    ]
    if pd_wave == AWAKE:
        # 1 pS from every node to ground and 10 pS across junctions, under 10 pA
        # against 1 nA of dark current.
        # Without it some operating points at ss_cold fall back to a supply ramp,
        # after which vb_in, with the fast-charge leg off, takes 100 us to come up.
        # the latch's SR pair is bistable with the clock stopped, so it gets a start
        lines += ["", ".options rshunt=1e12 gmin=1e-11",
                  ".nodeset v(xrx.xlatch.hold)=0 v(xrx.xlatch.hold_b)={:g}".format(vdd)]
    return "\n".join(lines)


def sample_times(start, count, phase=CLOCK_PHASE):
    return start + np.arange(count) * BIT_TIME + phase
