# ============================================================================
# fe_overload.py               front end alone under 1 uA of PRBS7
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import eye, harness, procedure, spice  # noqa: E402

AMPLITUDE = 1e-6
EQ_CODE = 13
START = 1e-6


def main():
    vdd = spice.supply()
    header, netlist, folder = spice.environment()
    bits = np.array([0] * 8 + [1] + [0] * 24 + list(eye.prbs7(127)))
    light = harness.light_pwl(bits, np.full(bits.size, AMPLITUDE), START)
    stop = START + bits.size * harness.BIT_TIME
    codes = "\n".join(f"veq{bit} eq{bit} 0 dc {vdd if (EQ_CODE >> bit) & 1 else 0:g}" for bit in range(5))
    text = f"""* fe_overload, fe_core alone under 1 uA of PRBS7
.include {header}
.include {netlist}
vsupply vdd 0 dc {vdd:g}

* bench bias: 10 uA PMOS unit, M1 copy at 25 uA with 10 pF
ibp vbp 0 10u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
ivb vdd vb_in 25u
xvb vb_in vb_in 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3 nf=1
cvb vb_in 0 10p

* photodiode and light
dpd 0 pd_in photodiode
.model photodiode d is=1n cjo=1p m=0 eg=0 xti=0
{light}
{codes}
xfe vdd 0 pd_in rep_in vb_in vbp 0 eq4 eq3 eq2 eq1 eq0 eq_out eq_rep fe_core

* next stage: postamp inputs and reference filter
cin eq_out 0 60f
cref eq_rep 0 20p
.control
set num_threads=1
op
let idrain = @m.xfe.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let gm = @m.xfe.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let limit = 0.75 * idrain / gm
echo "bias $&limit"
save v(pd_in) v(eq_out)
tran 0.2n {stop:.6g} 0 0.5n
wrdata overload.txt v(pd_in) v(eq_out)
.endc
.end
"""
    log = spice.run("fe_overload", text)
    data = spice.table(folder / "overload.txt")
    times, gate, out = data[:, 0], data[:, 1], data[:, 3]
    limit = float([line.split()[1] for line in log.splitlines() if line.startswith("bias ")][0])
    dark_gate = float(np.interp(START, times, gate))
    dark_out = float(np.interp(START, times, out))
    drop = dark_gate - gate[times > START].min()
    pattern = procedure.Pattern([("lead", [0] * 8, 0.0), ("iso", [1] + [0] * 24, AMPLITUDE),
                                 ("prbs", list(eye.prbs7(127)), AMPLITUDE)], data_start=START)
    # eq_out alone has no latch clock, so its best instant is taken
    delay = max(np.arange(2e-9, 38e-9, 0.25e-9), key=lambda delay: pattern.eye(times, out, "iso", "prbs", delay))
    opening = pattern.eye(times, out, "iso", "prbs", delay)
    print(f"dark eq_out {dark_out * 1e3:.1f} mV, best sampling {delay * 1e9:.2f} ns after the bit start")
    print(f"gate_drop_mv = {drop * 1e3:.2f}")
    print(f"gate_limit_mv = {limit * 1e3:.2f}")
    print(f"eye_fe_1u_pct = {opening:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, IndexError) as error:
        print(f"fe_overload: {error}", file=sys.stderr)
        sys.exit(1)
