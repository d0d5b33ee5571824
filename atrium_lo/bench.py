# ============================================================================
# bench.py  shared parts of the command benches
# ============================================================================
"""Environment, deck files, ngspice runs and log figures for the command
benches, which write their own decks around $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and must fail whenever a simulation fails."""

import os
import re
import resource
import subprocess
from pathlib import Path

from atrium_lo import raw

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
SEQUENCER_INCLUDE = re.compile(r"^\.include\s+sequencer_cosim\.spice\s*$", re.M | re.I)


class SimulationError(RuntimeError):
    pass


class StepError(SimulationError):
    """A run stopped with a time step too small."""


# ----------------------------------------------------------------------------
# Environment and deck files
# ----------------------------------------------------------------------------
def environment():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    band = int(float(os.environ.get("SIGNOFF_BAND", "1")))
    return folder, header, netlist, band


def parameters(header, band):
    """Parameter lines that the header leaves out."""
    text = header.read_text().lower()
    lines = []
    if not re.search(r"\.param\s+vddl\b", text):
        lines.append(".param vddl=1.2")
    if not re.search(r"\.param\s+band\b", text):
        lines.append(f".param band={band}")
    return "\n".join(lines)


def macro_files(folder, sequencer=True):
    """The top level and the sequencer wrapper, with $ROOT written out. Without
    the sequencer the top level is copied without its include, so that the
    deck can hold the sequencer's outputs in one state."""
    top = (ROOT / "circuits/atrium_lo.spice").read_text()
    wrapper = (ROOT / "circuits/sequencer_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    if not SEQUENCER_INCLUDE.search(top):
        raise SimulationError("circuits/atrium_lo.spice no longer includes sequencer_cosim.spice")
    if not sequencer:
        top = SEQUENCER_INCLUDE.sub("", top)
    (folder / "sequencer_cosim.spice").write_text(wrapper)
    (folder / "atrium_lo.spice").write_text(top)
    return folder / "atrium_lo.spice", folder / "sequencer_cosim.spice"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# CPU seconds (user and system) of each run by deck name, from the
# children's resource usage; ngspice's own rusage times are wall-clock.
CPU_SECONDS = {}


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, name, text, waves=True):
    """Runs one deck; returns its raw plot (None without waves) and its log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    result = folder / f"{name}.raw"
    deck.write_text(text)
    if result.exists():
        result.unlink()
    start = _children_cpu()
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    CPU_SECONDS[name] = _children_cpu() - start
    logged = log.read_text(errors="replace")
    if re.search(r"timestep too small", logged, re.I):
        raise StepError(f"{deck}: the run stopped with a time step too small, see {log}")
    if status.returncode != 0 or (waves and not result.exists()):
        raise SimulationError(f"{deck}: ngspice failed (exit {status.returncode}), see {log}")
    # A singular matrix met during gmin stepping is a warning; these are not.
    if re.search(r"simulation\(s\) aborted|simulation interrupted|could not be simulated|op failed",
                 logged, re.I):
        raise SimulationError(f"{deck}: the run stopped early or failed to converge, see {log}")
    return (raw.read(result) if waves else None), logged


# ----------------------------------------------------------------------------
# Figures from the log
# ----------------------------------------------------------------------------
def difference(first, second):
    """ngspice expression for v(first) - v(second), either of which may be
    ground. The control language's meas takes a vector, not an expression,
    so callers give this to let first."""
    if second == "0":
        return f"v({first})"
    if first == "0":
        return f"0-v({second})"
    return f"v({first})-v({second})"


def numbered(logged, prefix, count):
    """Values of the lines PREFIX_NNNN = value, all count of them."""
    found = {int(number): float(value) for number, value in
             re.findall(rf"^{prefix}_(\d{{4}})\s*=\s*([-+0-9.eE]+)", logged, re.M)}
    if len(found) != count:
        raise SimulationError(f"{len(found)} of {count} {prefix} values found in the log")
    return found


def scalar(logged, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", logged, re.M)
    if not match:
        raise SimulationError(f"{name} missing from the log")
    return float(match.group(1))


def largest_by_cell(values, devices):
    """Largest value in each parent cell, with the instance that set it."""
    cells = {}
    for number, (instance, cell, *_) in enumerate(devices):
        if values[number] > cells.get(cell, (float("-inf"), ""))[0]:
            cells[cell] = (values[number], instance)
    return cells
