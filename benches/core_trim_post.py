# ============================================================================
# core_trim_post.py            trim coverage of fe_core from the core_trim deck
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import equalizer, spice  # noqa: E402

CODES = 32


def complex_table(data):
    if data.ndim != 2 or data.shape[1] != 3:
        raise ValueError("expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def code_blocks(data, codes=CODES):
    """Split the appended AC runs into one block a code; every block repeats the same sweep."""
    if data.shape[0] % codes:
        raise ValueError(f"{data.shape[0]} rows do not split into {codes} codes")
    blocks = np.split(data, codes)
    for block in blocks[1:]:
        if not np.allclose(block[:, 0], blocks[0][:, 0]):
            raise ValueError("the codes were not swept over the same frequencies")
    return blocks


def coverage(tau_input, zeros):
    """Reach of the zeros either side of the input time constant, the smaller side, in percent."""
    low, high, step = equalizer.trim_range(tau_input, zeros)
    return min(100.0 - low, high - 100.0), low, high, step


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    tau_input = equalizer.single_pole(*complex_table(spice.table(folder / "input.txt")))
    blocks = code_blocks(spice.table(folder / "codes.txt"))
    zeros = [equalizer.lead_lag(*complex_table(block))[0] for block in blocks]
    reach = coverage(tau_input, zeros)[0]
    print("\n".join(equalizer.range_lines(tau_input, zeros)))
    print(f"coverage_pct = {reach:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"core_trim: {error}", file=sys.stderr)
        sys.exit(1)
