# ============================================================================
# kit.py  kit model loading for the project's own ngspice runs
# ============================================================================
"""Model lines and start-up file for runs that the sign-off command does not make.

The corner sections follow the project's corner table: process for MOS and
diodes, and res, cap and hbt as typ, wcs or bcs.
"""

import os
import subprocess
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "passive": "typ", "vdd": 3.3, "temp": 27},
    "ss": {"process": "ss", "passive": "wcs", "vdd": 3.0, "temp": 85},
    "ff": {"process": "ff", "passive": "bcs", "vdd": 3.6, "temp": -40},
    "ss_cold": {"process": "ss", "passive": "wcs", "vdd": 3.0, "temp": -40},
}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2")
    if not folder.is_dir():
        raise RuntimeError(f"the kit is not at {folder}")
    return folder


def model_lines(corner):
    settings = CORNERS[corner]
    folder = kit_root() / "libs.tech/ngspice/models"
    process, passive = settings["process"], settings["passive"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{passive}",
                "CAP": f"cap_{passive}", "HBT": f"hbt_{passive}", "DIO": f"dio_{process}"}
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]


def write_spiceinit(folder):
    osdi = sorted((kit_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise RuntimeError("the kit has no compiled OSDI models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, timeout=600):
    """Runs one batch deck in folder and returns its log. Any error line fails the run."""
    folder = Path(folder)
    write_spiceinit(folder)
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {(bad or [log[-300:]])[0]}")
    return log
