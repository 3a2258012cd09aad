# ============================================================================
# stability_bench.py           loop gain of each feedback amplifier
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import harness, loop, procedure, spice  # noqa: E402

# the loops do not depend on the codes, so a mid-range equalizer code is used
EQ_CODE = 16

# loop, block, device whose gate is the break point, its instance path in the macro
LOOPS = [
    ("vb_in regulator", "bias", "XMB", "xrx.xbias"),
    ("slicing DAC reference loop", "slice_dac", "XMPASS", "xrx.xdac"),
]


def probed(netlist, cell, device):
    """The netlist with a Tian probe at the gate of one device of one block.

    The gate is moved to its own node; a voltage source joins it to the
    driving net and a current source injects at the driving side, so the
    loop's own loads stay in place on both sides.
    """
    lines = netlist.splitlines()
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise spice.SimulationError(f"no subcircuit {cell} in the netlist")
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    for k in range(start, end):
        words = lines[k].split()
        if words and words[0].lower() == device.lower():
            gate = words[2]
            words[2] = "stb_gate"
            lines[k] = " ".join(words)
            probe = [f"vstb {gate} stb_gate dc 0 ac {{stb_v}}", f"istb 0 {gate} dc 0 ac {{stb_i}}"]
            return "\n".join(lines[:k + 1] + probe + lines[k + 1:]), gate
    raise spice.SimulationError(f"no device {device} in {cell}")


def loop_gain(name, vdd, cell, device, path):
    """Return ratio by Tian's method, from one voltage and one current injection."""
    header, netlist, folder = spice.environment()
    text, gate = probed(netlist.read_text(), cell, device)
    runs = {}
    for injection, (volts, amps) in (("v", (1, 0)), ("i", (0, 1))):
        probe = folder / f"{name}_{injection}.spice"
        probe.write_text(f".param stb_v={volts} stb_i={amps}\n" + text)
        os.environ["SIGNOFF_NETLIST"] = str(probe)
        control = ["ac dec 40 1k 1g",
                   f"let vx = v({path}.{gate})",
                   f"let ix = i(v.{path}.vstb)",
                   "let vr = real(vx)", "let vi = imag(vx)", "let ir = real(ix)", "let ii = imag(ix)",
                   f"wrdata {name}_{injection}.txt vr vi ir ii"]
        try:
            procedure.small_signal(f"{name}_{injection}", f"stability, {cell} {device}, {injection} injection",
                                   vdd, EQ_CODE, procedure.CENTRE_CODE, control,
                                   light=harness.NO_LIGHT)
        finally:
            os.environ["SIGNOFF_NETLIST"] = str(netlist)
        data = spice.table(folder / f"{name}_{injection}.txt")
        if data.shape[1] != 8:
            raise spice.SimulationError(f"{name}_{injection}.txt is garbled")
        runs[injection] = (data[:, 0], data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7])
    frequency, vx, ix = runs["v"]
    _, vy, iy = runs["i"]
    return frequency, loop.return_ratio(vx, ix, vy, iy)


def main():
    vdd = spice.supply()
    for index, (label, cell, device, path) in enumerate(LOOPS):
        frequency, ratio = loop_gain(f"loop{index}", vdd, cell, device, path)
        margin, crossing = loop.phase_margin(frequency, ratio)
        print(f"{label}: loop gain {20 * np.log10(abs(ratio[0])):.1f} dB at {frequency[0]:.3g} Hz, "
              f"unity at {crossing / 1e6:.3g} MHz, phase margin {margin:.1f} degrees")
        print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, procedure.TrimError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
