# ============================================================================
# trim_range_bench.py          equalizer zero of every code against the input pole
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import equalizer, procedure, spice  # noqa: E402


def complex_table(path):
    data = spice.table(path)
    if data.shape[1] != 4:
        raise ValueError(f"{path} is garbled")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def main():
    vdd = spice.supply()
    # light pulls current out of pd_in, so the input impedance is -v(pd_in)
    control = ["ac dec 20 10k 100meg",
               "let zr = -real(v(pd_in))",
               "let zi = -imag(v(pd_in))",
               "wrdata input.txt zr zi",
               "destroy all"]
    for code in range(32):
        control += procedure.alter_code("eq", code, 5, vdd)
        control += ["ac dec 20 10k 100meg",
                    "let h = v(xrx.eq_out) / v(xrx.xfe.pre_out)",
                    "let hr = real(h)",
                    "let hi = imag(h)",
                    f"wrdata code_{code}.txt hr hi",
                    "destroy all"]
    procedure.small_signal("trim_range", "trim range, AC of the input node and every code", vdd, 0,
                           procedure.CENTRE_CODE, control)
    _, _, folder = spice.environment()
    tau_input = equalizer.single_pole(*complex_table(folder / "input.txt"))
    zeros = [equalizer.lead_lag(*complex_table(folder / f"code_{code}.txt"))[0] for code in range(32)]
    print("\n".join(equalizer.range_lines(tau_input, zeros)))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"trim_range: {error}", file=sys.stderr)
        sys.exit(1)
