# ============================================================================
# spice.py                     ngspice runs inside a sign-off command bench
# ============================================================================

import contextlib
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PRODUCTION_VDD = 1.8
PRODUCTION_TEMP = 27
# a copy of the corner's header that replaces it while the trim runs
_header = None


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    header, netlist, folder = (os.environ[name] for name in names)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing {path}")
    return Path(_header or header), Path(netlist), Path(folder)


def production_header(text):
    """The corner's header with its supply and temperature set to the production condition."""
    text, temps = re.subn(r"^\.temp\s+\S+[ \t]*$", f".temp {PRODUCTION_TEMP}", text, flags=re.M | re.I)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={PRODUCTION_VDD}", text,
                             flags=re.M | re.I)
    if temps != 1 or supplies != 1:
        raise SimulationError("the corner's header needs exactly one .temp line and one .param vdd line")
    return (f"* the corner's header at the production condition, {PRODUCTION_VDD} V and {PRODUCTION_TEMP} C\n"
            + text)


@contextlib.contextmanager
def production_condition():
    """Runs inside take the corner's process, resistors, capacitors and mismatch at 1.8 V and 27 C."""
    global _header
    header, _, folder = environment()
    copy = folder / "production_header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    copy.write_text(production_header(header.read_text()))
    print(f"production trim at {PRODUCTION_VDD} V and {PRODUCTION_TEMP} C: the corner's header copied to "
          f"{copy.name} with its .temp and .param vdd lines changed")
    _header = copy
    try:
        yield PRODUCTION_VDD
    finally:
        _header = None


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SimulationError("SIGNOFF_VDD unset")
    return float(value)


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise SimulationError("SIGNOFF_TEMP unset")
    return float(value)


def deck(title, body, control, held=False):
    """A whole deck around the corner's header, the cells and the macro.

    held takes the sequencer in its final state, for small-signal runs.
    """
    header, netlist, _ = environment()
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'teloq_rx.spice'}",
        # inlined, because ngspice does not expand $ROOT in the model path itself
        (ROOT / "spice" / ("wake_logic_held.spice" if held else "wake_logic.spice")).read_text(),
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
        "",
    ])


FATAL = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|singular matrix|failed!|"
                   r"no such vector|no such variable|co-simulator", re.I)


def run(name, text, minutes=20, strict_op=False):
    """Run one deck in batch mode; any ngspice error fails the bench.

    strict_op also fails a run whose operating point fell back to a transient,
    which can leave the macro in a state it never reaches when powered up.
    """
    _, _, folder = environment()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text.replace("$ROOT", str(ROOT)))
    # signoff's own start-up file loads the compiled model, so it is never shadowed
    given = os.environ.get("SPICE_USERINIT_DIR")
    init = folder / ".spiceinit"
    if not (given and (Path(given) / ".spiceinit").is_file()) and not init.exists():
        init.write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\n")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if FATAL.search(line) or (strict_op and "Transient op started" in line)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed: " + "; ".join(bad[:3] or [f"exit {result.returncode}"]))
    return log


def echoed(log, tag):
    """Values of lines 'tag key value...' that a control block echoed."""
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == tag:
            rows[words[1]] = [float(word) for word in words[2:]]
    if not rows:
        raise SimulationError(f"no '{tag}' lines in the log")
    return rows


def table(path):
    """Columns of a wrdata file with one scale column per vector: (scale, [vector, ...])."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} is empty or garbled")
    return data


def ascii_raw(path):
    """Vectors of an ASCII rawfile with real data, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise SimulationError(f"{path} is not an ASCII rawfile") from error
    names = [lines[first + k].split()[1] for k in range(count)]
    numbers = " ".join(lines[start:]).split()
    values = []
    for point in range(points):
        row = numbers[point * (count + 1): (point + 1) * (count + 1)]
        if len(row) != count + 1:
            raise SimulationError(f"{path} ends early")
        values.append([float(word.split(",")[0]) for word in row[1:]])
    data = np.array(values)
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds no finite data")
    return {name: data[:, k] for k, name in enumerate(names)}


def nodesets(path):
    """.nodeset lines from a node-voltage file written by wrnodev."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no starting point in {path}")
    lines = [line.replace(".ic", ".nodeset", 1) for line in path.read_text().splitlines() if line.startswith(".ic ")]
    if not lines:
        raise SimulationError(f"empty starting point in {path}")
    return lines


def seeded_run(name, title, seed_bodies, body, control, minutes=20):
    """Small-signal run whose operating points start from one good solution.

    Newton's method alone does not find every operating point of the macro,
    so one operating point of a configuration that converges is written out,
    and every node starts from it in the run itself. The seed configurations
    are tried in turn until one converges without falling back.
    """
    _, _, folder = environment()
    seed = folder / f"{name}_seed.ic"
    # ngspice lowers the case of a path in a control line, so the file is named without its folder
    first_clean(f"{name}_seed", f"{title}, starting point", seed_bodies, f"op\nwrnodev {seed.name}", minutes)
    return run(name, deck(title, body + "\n" + "\n".join(nodesets(seed)), control, held=True), minutes,
               strict_op=True)


def first_clean(name, title, bodies, control, minutes=20):
    """Run the same analyses on each variant of the circuit until one converges cleanly.

    Operating points of the macro sometimes fall back to a supply ramp; a
    variant with a starting point or tighter tolerances usually avoids it.
    """
    errors = []
    for body in bodies:
        try:
            return run(name, deck(title, body, control, held=True), minutes, strict_op=True)
        except SimulationError as error:
            errors.append(str(error))
    raise SimulationError(f"{name}: no variant converged: " + " | ".join(errors))
