#!/usr/bin/env python3
# Detect threshold against sense node wiring

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parents[1]
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))

import run as runner  # noqa: E402
from measure.ngspice import failed, spiceinit  # noqa: E402

FOLDER = ROOT / "build" / "blocks" / "detect_wiring"
REPORT = ROOT / "build" / "blocks" / "detect_wiring.txt"
WIRING_FF = (0, 28, 56)
CORNERS = ("typical", "slow", "fast", "slow_hot", "fast_cold")
FIGURES = ("delta_v2_v", "final_drop_v")
LIMIT = 0.10


def scratch_copy(wiring):
    """Write a copy of the cell with extra wiring on its sense node, and a bench that includes it."""
    folder = FOLDER / f"wiring_{wiring}f"
    folder.mkdir(parents=True, exist_ok=True)
    cell = (ROOT / "spice" / "cm_detect.sp").read_text()
    end = ".ends cm_detect"
    if cell.count(end) != 1:
        sys.exit("error: spice/cm_detect.sp must close cm_detect exactly once")
    cell = cell.replace(end, f"xwextra sense vss cparasitic c={wiring}f\n{end}")
    (folder / "cm_detect.sp").write_text(cell)
    bench = (BENCHES / "cm_detect.sp").read_text()
    bench, count = re.subn(r"^\.include\s+\S*cm_detect\.sp\s*$", ".include cm_detect.sp", bench,
                           flags=re.MULTILINE)
    if count != 1:
        sys.exit("error: benches/blocks/cm_detect.sp must include the cell exactly once")
    return folder, bench


def run(job):
    """Run the block bench on one scratch copy at one corner; return its figures or None."""
    wiring, corner, folder, bench = job
    out = folder / corner
    out.mkdir(parents=True, exist_ok=True)
    title, _, body = bench.partition("\n")
    (out / "run.sp").write_text(f"{title}\n{runner.header(corner)}{runner.absolute_includes(body, folder)}")
    spiceinit(out, folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / "run.log").write_text(log)
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line, re.IGNORECASE)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if result.returncode != 0 or failed(log) or any(name not in figures for name in FIGURES):
        print(f"wiring {wiring} fF at {corner}: failed, see {out / 'run.log'}", flush=True)
        return wiring, corner, None
    print(f"wiring {wiring} fF at {corner}: "
          + ", ".join(f"{name} {figures[name]:.4f}" for name in FIGURES), flush=True)
    return wiring, corner, figures


def main():
    # Make the scratch copies
    copies = {wiring: scratch_copy(wiring) for wiring in WIRING_FF}
    jobs = [(wiring, corner, *copies[wiring]) for corner in CORNERS for wiring in WIRING_FF]
    print(f"running {len(jobs)} detect benches, two at a time, in {FOLDER}", flush=True)

    # Run two benches at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = {(wiring, corner): figures for wiring, corner, figures in pool.map(run, jobs)}

    # Tabulate each figure against the wiring
    lines = ["Detect threshold and final drop against sense node wiring (V)", ""]
    header = f"{'corner':<10} {'figure':<14}" + "".join(f"{f'{w} fF':>10}" for w in WIRING_FF) + f"{'change':>10}"
    lines += [header, "-" * len(header)]
    worst = 0.0
    broken = [key for key, figures in results.items() if figures is None]
    for corner in CORNERS:
        for name in FIGURES:
            values = [results[(wiring, corner)][name] if results[(wiring, corner)] else None for wiring in WIRING_FF]
            cells = "".join(f"{value:>10.4f}" if value is not None else f"{'failed':>10}" for value in values)
            change = ""
            if None not in values:
                reference = values[0]
                spread = max(abs(value - reference) for value in values) / abs(reference)
                worst = max(worst, spread)
                change = f"{spread * 100:>9.1f}%"
            lines.append(f"{corner:<10} {name:<14}{cells}{change:>10}")
    lines += ["", f"largest relative change over the wiring: {worst * 100:.1f}% (limit {LIMIT * 100:.0f}%)"]
    if broken:
        lines.append("failed runs: " + ", ".join(f"{wiring} fF at {corner}" for wiring, corner in broken))
    text = "\n".join(lines) + "\n"
    REPORT.write_text(text)
    print()
    print(text, end="")
    print(f"written to {REPORT}")
    if broken:
        sys.exit(f"error: {len(broken)} runs failed")
    if worst > LIMIT:
        sys.exit(f"error: the figures move {worst * 100:.1f}% over the wiring, more than {LIMIT * 100:.0f}%")


if __name__ == "__main__":
    main()
