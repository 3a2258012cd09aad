# ============================================================================
# extract.py                   channel model parameters from block runs
# ============================================================================

import dataclasses
import re

import numpy as np

from model import fit
from trim import harness, procedure, spice

# photodiode of the test fixture: 1 pF with no voltage dependence, 1 nA dark
PHOTODIODE_C = 1e-12
PHOTODIODE_DARK = 1e-9
# AC band of the fits, and of the reference fit, which the replica disturbs below it
FIT_BAND = (10e3, 100e6)
REFERENCE_BAND = (30e3, 30e6)
# the sweep reaches the gate drop of 1 uA held for several bits
SWEEP_STEP = 0.02e-6
SWEEP_LOW = -0.1e-6
SWEEP_HIGH = 1.6e-6
PROBES = {
    "gate": "v(pd_in)",
    "pre": "v(xrx.xfe.pre_out)",
    "eq": "v(xrx.eq_out)",
    "ref": "v(xrx.ref)",
    "rep": "v(xrx.eq_rep)",
    "vb": "v(xrx.vb_in)",
    "lat_p": "v(xrx.lat_p)",
    "lat_n": "v(xrx.lat_n)",
}
MIM = "sky130_fd_pr__cap_mim_m3_1"
# a fit further off than these is no model of its block, and stops the bench
WORST_AC_FIT = 0.15
WORST_DC_FIT = 5e-3


class ExtractionError(RuntimeError):
    pass


# every failure that stops a model bench with a message rather than a trace
FAILURES = (spice.SimulationError, procedure.TrimError, ExtractionError, fit.FitError, ValueError)


@dataclasses.dataclass
class Parameter:
    name: str
    value: float
    unit: str
    source: str


class Parameters:
    """Model parameters in order, each with the block run that gave it."""

    def __init__(self):
        self.items = []

    def add(self, name, value, unit, source):
        if not np.isfinite(value):
            raise ExtractionError(f"{name} is not finite")
        self.items.append(Parameter(name, float(value), unit, source))

    def __getitem__(self, name):
        for item in self.items:
            if item.name == name:
                return item.value
        raise KeyError(name)

    def replaced(self, **values):
        """A copy with some values changed, each marked as given for a record."""
        copy = Parameters()
        for item in self.items:
            if item.name in values:
                copy.add(item.name, values[item.name], item.unit, "changed for a record")
            else:
                copy.items.append(item)
        unknown = set(values) - {item.name for item in self.items}
        if unknown:
            raise KeyError(", ".join(sorted(unknown)))
        return copy

    def model_card(self, name="channel"):
        values = " ".join(f"{item.name}={item.value:.8g}" for item in self.items if item.unit != "info")
        return f".model {name} teloq_channel {values}"

    def lines(self):
        for item in self.items:
            unit = "" if item.unit in ("", "info") else " " + item.unit
            yield f"{item.name:<8} {item.value:>14.6g}{unit:<6}  {item.source}"

    def report(self):
        print("model parameters, each with the block run that gave it:")
        for line in self.lines():
            print("  " + line)


# ----------------------------------------------------------------------------
# Capacitors read from the netlist
# ----------------------------------------------------------------------------

def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ExtractionError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def capacitors_between(text, cell, first, second):
    """Width, length and multiplier of each MIM capacitor of a cell between two nets."""
    found = []
    for line in subcircuit(text, cell).splitlines():
        words = line.split()
        if len(words) < 4 or words[3].lower() != MIM or {words[1], words[2]} != {first, second}:
            continue
        values = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*'?([-\d.eE+]+)", line)}
        try:
            width, length = float(values["w"]), float(values["l"])
            copies = float(values.get("mf", 1)) * float(values.get("m", 1))
        except (KeyError, ValueError) as error:
            raise ExtractionError(f"unreadable capacitor line: {line}") from error
        found.append((width, length, copies))
    if not found:
        raise ExtractionError(f"no MIM capacitor between {first} and {second} in {cell}")
    return found


def capacitance(name, shapes):
    """Capacitance of MIM devices at the corner, from an AC run of the kit's own model."""
    header, _, folder = spice.environment()
    lines = [f"* {name}, kit MIM capacitors at the corner", f".include {header}", "vtest top 0 dc 0 ac 1"]
    for index, (width, length, copies) in enumerate(shapes):
        for copy in range(int(round(copies))):
            lines.append(f"xc{index}_{copy} top 0 {MIM} W={width:g} L={length:g}")
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg",
              "let c = imag(i(vtest)) / (2 * pi * 1e6)",
              "print c", ".endc", ".end", ""]
    log = spice.run(name, "\n".join(lines))
    match = re.search(r"^c\s*=\s*(\S+)", log, re.M)
    if not match:
        raise ExtractionError(f"{name}: no capacitance printed")
    value = abs(float(match.group(1)))
    if not 1e-15 < value < 1e-9:
        raise ExtractionError(f"{name}: capacitance {value:g} F is out of range")
    return value


# ----------------------------------------------------------------------------
# Awake macro at the trimmed codes
# ----------------------------------------------------------------------------

def macro_runs(vdd, eq_code, slice_code, sweep_high=SWEEP_HIGH):
    """Operating point, AC and a DC sweep of the photocurrent, every block probed."""
    probes = " ".join(PROBES.values())
    control = [
        f"save {probes}",
        "op",
        *[f"echo op {name} $&{probe}" for name, probe in PROBES.items()],
        "ac dec 20 10k 300meg",
        f"wrdata model_ac.txt {probes}",
        "destroy all",
        f"dc iph {SWEEP_LOW:g} {sweep_high:g} {SWEEP_STEP:g}",
        f"wrdata model_dc.txt {probes}",
    ]
    log = procedure.small_signal("model_blocks", "channel model, block probes in the awake macro", vdd, eq_code,
                                 slice_code, control)
    operating = {name: values[0] for name, values in spice.echoed(log, "op").items()}
    missing = set(PROBES) - set(operating)
    if missing:
        raise ExtractionError("operating point lacks " + ", ".join(sorted(missing)))
    _, _, folder = spice.environment()
    data = spice.table(folder / "model_ac.txt")
    if data.shape[1] != 3 * len(PROBES):
        raise ExtractionError("model_ac.txt is garbled")
    frequency = data[:, 0]
    ac = {name: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k, name in enumerate(PROBES)}
    data = spice.table(folder / "model_dc.txt")
    if data.shape[1] != 2 * len(PROBES):
        raise ExtractionError("model_dc.txt is garbled")
    sweep = {name: data[:, 2 * k + 1] for k, name in enumerate(PROBES)}
    sweep["light"] = data[:, 0]
    return operating, frequency, ac, sweep


def trusted(name, error, worst):
    if not error <= worst:
        raise ExtractionError(f"the {name} fit is off by {error:.3g}, more than {worst:g}")


def band(frequency, limits):
    low, high = limits
    return (frequency >= low) & (frequency <= high)


def extract(vdd, eq_code, slice_code, sweep_high=SWEEP_HIGH):
    """Every model parameter at the corner that signoff set, for the given trim codes."""
    _, netlist, _ = spice.environment()
    text = netlist.read_text()
    params = Parameters()
    run = f"awake macro, eq {eq_code}, slice {slice_code}"

    c1 = capacitance("model_c1", capacitors_between(text, "fe_core", "pre_out", "eq_out"))
    cf = capacitance("model_cf", capacitors_between(text, "ref_filter", "ref", "vss"))
    operating, frequency, ac, sweep = macro_runs(vdd, eq_code, slice_code, sweep_high)
    inside = band(frequency, FIT_BAND)
    f = frequency[inside]

    # equalizer first, since the preamp's load depends on it
    transfer = ac["eq"][inside] / ac["pre"][inside]
    equalizer = fit.equalizer(f, transfer, c1)
    gain = ac["pre"][inside] / ac["gate"][inside]
    preamp = fit.preamp(f, gain, equalizer.load(f, c1))
    node = fit.input_node(f, ac["gate"][inside], gain)

    # preamp's large-signal transfer over the swept gate drop
    drop = sweep["gate"] - operating["gate"]
    coefficients, poly_error = fit.polynomial(drop, sweep["pre"] - operating["pre"])

    # reference and post-amplifier
    near = band(frequency, REFERENCE_BAND)
    reference = fit.reference(frequency[near], ac["ref"][near] / ac["eq"][near], cf)
    post = fit.rational(f, (ac["lat_p"][inside] - ac["lat_n"][inside]) / (ac["eq"][inside] - ac["ref"][inside]),
                        2, 3)
    left = post.zeros_hz[post.zeros_hz > 0]
    right = post.zeros_hz[post.zeros_hz < 0]
    if left.size != 1 or right.size != 1 or np.any(post.poles_hz <= 0):
        raise ExtractionError("the post-amplifier fit is not one zero, one right-half-plane zero and three poles")
    limit = fit.limiter(sweep["eq"] - sweep["ref"], sweep["lat_p"] - sweep["lat_n"])
    for name, result in (("equalizer", equalizer), ("preamplifier", preamp), ("input node", node),
                         ("reference", reference), ("post-amplifier", post)):
        trusted(name, result.error, WORST_AC_FIT)
    trusted("preamplifier transfer", poly_error, WORST_DC_FIT)
    trusted("post-amplifier limit", limit.error, WORST_DC_FIT)

    dc_fit = f"DC sweep of the light, 0 to {sweep_high * 1e6:.1f} uA, {run}"
    ac_fit = f"AC of the {run}"
    # input node
    params.add("cpd", PHOTODIODE_C, "F", "test fixture photodiode")
    params.add("idark", PHOTODIODE_DARK, "A", "test fixture photodiode")
    params.add("rr", node.rr, "ohm", f"{ac_fit}, gate impedance (fit error {node.error:.1%})")
    params.add("vb", operating["gate"] + node.rr * PHOTODIODE_DARK, "V", f"operating point, {run}")
    params.add("cin", node.capacitance - PHOTODIODE_C, "F", f"{ac_fit}, gate impedance less the photodiode")
    params.add("cgd", node.cgd, "F", f"{ac_fit}, gate impedance against the pre_out gain")
    # preamp
    params.add("vg0", operating["gate"], "V", f"operating point, {run}")
    params.add("vpre0", operating["pre"], "V", f"operating point, {run}")
    for power, value in enumerate(coefficients, start=1):
        params.add(f"p{power}", value, f"V/V^{power}" if power > 1 else "V/V",
                   f"{dc_fit} (fit error {poly_error * 1e3:.2f} mV)")
    params.add("go", preamp.go, "S", f"{ac_fit}, pre_out gain (fit error {preamp.error:.1%})")
    params.add("cpre", max(preamp.cpre - node.cgd, 0.0), "F", f"{ac_fit}, pre_out gain less Cgd")
    # equalizer
    params.add("r1", equalizer.r1, "ohm", f"{ac_fit}, eq_out over pre_out (fit error {equalizer.error:.1%})")
    params.add("c1", c1, "F", "kit MIM model at the corner, size read from the extracted fe_core")
    params.add("r2", equalizer.r2, "ohm", f"{ac_fit}, eq_out over pre_out")
    params.add("ceq", equalizer.ceq, "F", f"{ac_fit}, eq_out over pre_out")
    params.add("veq0", operating["eq"], "V", f"operating point, {run}")
    # reference
    params.add("vrep", operating["rep"], "V", f"operating point, {run}")
    params.add("rf", reference.rf, "ohm", f"{ac_fit}, ref over eq_out (fit error {reference.error:.1%})")
    params.add("cf", cf, "F", "kit MIM model at the corner, size read from the ref_filter netlist")
    params.add("cx", reference.cx, "F", f"{ac_fit}, ref over eq_out")
    # post-amplifier
    params.add("a0", limit.gain, "V/V", f"{dc_fit}, latch input over eq_out - ref")
    params.add("vos", limit.offset, "V", f"{dc_fit} (fit error {limit.error * 1e3:.2f} mV)")
    params.add("vlim", limit.limit, "V", f"{dc_fit}")
    params.add("fz", left[0], "Hz", f"{ac_fit}, latch input over eq_out - ref (fit error {post.error:.1%})")
    params.add("fp1", post.poles_hz[0], "Hz", f"{ac_fit}, latch input over eq_out - ref")
    params.add("fp2", post.poles_hz[1], "Hz", f"{ac_fit}, latch input over eq_out - ref")
    params.add("fp3", post.poles_hz[2], "Hz", f"{ac_fit}, latch input over eq_out - ref")
    params.add("fz2", right[0], "Hz", f"{ac_fit}, latch input over eq_out - ref")
    params.add("vcm", (operating["lat_p"] + operating["lat_n"]) / 2, "V", f"operating point, {run}")

    # cross-checks, printed and not passed to the model
    params.add("gm", preamp.gm, "info", f"{ac_fit}, M1 transconductance (S)")
    params.add("a_ac", post.gain, "info", f"{ac_fit}, post-amplifier gain at low frequency")
    params.add("miller", node.cgd * (1 - coefficients[0]), "info", f"Cgd (1 + A) at the dark level (F)")
    params.add("vb_in", operating["vb"], "info", f"operating point of vb_in (V), {run}")
    return params
