#!/usr/bin/env python3
# Block bench runner

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.ngspice import MODELS, failed, spiceinit  # noqa: E402
BENCHES = Path(__file__).resolve().parent

# Corners of the sign-off, then the crossings of the specification's ranges
CORNERS = {
    "typical": ("tt", 1.2, 27, "typ"),
    "slow": ("ss", 1.08, -40, "wcs"),
    "fast": ("ff", 1.32, 105, "bcs"),
    "slow_hot": ("ss", 1.08, 105, "wcs"),
    "fast_cold": ("ff", 1.32, -40, "bcs"),
    "slow_passives_fast": ("ss", 1.08, -40, "bcs"),
    "fast_passives_slow": ("ff", 1.32, 105, "wcs"),
}


def header(corner, seed=None):
    process, vdd, temp, passives = CORNERS[corner]
    end = "_mismatch" if seed else ""
    diode = process if process in ("ss", "ff") else "tt"
    folder = MODELS / "models"
    lines = [f".lib {folder}/cornerMOSlv.lib mos_{process}{end}",
             f".lib {folder}/cornerMOShv.lib mos_{process}{end}",
             f".lib {folder}/cornerRES.lib res_{passives}{end}",
             f".lib {folder}/cornerCAP.lib cap_{passives}{end}",
             f".lib {folder}/cornerHBT.lib hbt_{passives}",
             f".lib {folder}/cornerDIO.lib dio_{diode}",
             f".option seed={seed or 1}",
             f".temp {temp}",
             f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def absolute_includes(text, folder):
    """Rewrite relative .include and .lib paths so the deck runs from its own run folder."""
    def rewrite(match):
        keyword, path = match.group(1), match.group(2).strip("\"'")
        return f"{keyword} {(folder / path).resolve()}" if not Path(path).is_absolute() else match.group(0)
    return re.sub(r"^(\.include|\.inc)\s+(\S+)", rewrite, text, flags=re.MULTILINE | re.IGNORECASE)


def main():
    parser = argparse.ArgumentParser(description="Run one block bench at one corner")
    parser.add_argument("bench", help="name of a deck in benches/blocks, without .sp")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--seed", type=int, help="mismatch sample (1 or more)")
    parser.add_argument("--out", type=Path, help="run folder (default build/blocks/BENCH/CORNER)")
    arguments = parser.parse_args()

    # Write the run folder
    deck = BENCHES / f"{arguments.bench}.sp"
    if not deck.is_file():
        sys.exit(f"error: no block bench {deck}")
    suffix = f"_seed{arguments.seed}" if arguments.seed else ""
    folder = arguments.out or ROOT / "build" / "blocks" / arguments.bench / f"{arguments.corner}{suffix}"
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = deck.read_text().partition("\n")
    text = f"{title}\n{header(arguments.corner, arguments.seed)}{absolute_includes(body, deck.parent)}"
    (folder / "run.sp").write_text(text)
    spiceinit(folder, deck.parent)

    # Run ngspice on one thread
    print(f"running {arguments.bench} at {arguments.corner} in {folder}", flush=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    broken = result.returncode != 0 or failed(log)
    for line in log.splitlines():
        if re.match(r"^\s*[a-z_][a-z0-9_]*\s*=\s*[-+0-9.eE]+", line, re.IGNORECASE):
            print(line.strip())
    if broken:
        sys.exit(f"error: ngspice failed on {arguments.bench} at {arguments.corner}, see {folder / 'run.log'}")


if __name__ == "__main__":
    main()
