# ngspice runs for command benches

import os
import re
import subprocess
from pathlib import Path

from .waveform import MeasureError

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def spiceinit(folder, sourcepath=None):
    """Write the .spiceinit of a run folder: one thread, the kit's compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    if sourcepath:
        lines += [f"setcs sourcepath = ( $sourcepath '{sourcepath}' )"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def failed(log):
    return re.search(r"^\s*error|simulation\(s\) aborted|timestep too small", log, re.IGNORECASE | re.MULTILINE)


def simulate(folder, deck_name, minutes=20):
    """Run one deck in its folder on one thread; raise on any ngspice error."""
    folder = Path(folder)
    spiceinit(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran over {minutes} minutes on {deck_name}") from None
    log = result.stdout + result.stderr
    (folder / (Path(deck_name).stem + ".log")).write_text(log)
    if result.returncode != 0 or failed(log):
        raise MeasureError(f"ngspice failed on {deck_name}, see {folder / (Path(deck_name).stem + '.log')}")
    return log
