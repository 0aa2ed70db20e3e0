#!/usr/bin/env python3
# Block benches at the crossings of the ranges

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ["phase_generator", "sampler", "cm_detect", "integrator"]
CROSSINGS = ["slow_hot", "fast_cold", "slow_passives_fast", "fast_passives_slow"]
WORKERS = 4

# Whole-circuit benches at the two crossings of supply and temperature, as corner and temperature
WHOLE = ["gain", "sine"]
WHOLE_CROSSINGS = {"slow_hot": ("slow", 105), "fast_cold": ("fast", -40)}


def run(bench, corner):
    result = subprocess.run([sys.executable, str(ROOT / "benches/blocks/run.py"), bench, corner],
                            capture_output=True, text=True)
    return bench, corner, result.returncode, result.stdout + result.stderr


def run_whole(bench, crossing):
    corner, temp = WHOLE_CROSSINGS[crossing]
    out = ROOT / "build" / "crossings" / f"{bench}_{crossing}"
    result = subprocess.run(["signoff", "sim", "signoff/residue_amp.toml", bench, "--corner", corner,
                             "--at", f"temp={temp}", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    return f"{bench} (whole circuit)", crossing, result.returncode, result.stdout + result.stderr


def main():
    # Run every block bench at every crossing, four at a time
    jobs = [(run, bench, corner) for bench in BENCHES for corner in CROSSINGS]
    jobs += [(run_whole, bench, crossing) for bench in WHOLE for crossing in WHOLE_CROSSINGS]
    print(f"crossings: {len(jobs)} runs, {WORKERS} at a time", flush=True)
    report = []
    failures = 0
    with ThreadPoolExecutor(WORKERS) as pool:
        for bench, corner, code, output in pool.map(lambda job: job[0](*job[1:]), jobs):
            state = "ran" if code == 0 else "FAILED"
            failures += code != 0
            print(f"{bench} at {corner}: {state}", flush=True)
            report.append(f"== {bench} at {corner}: {state}\n{output}")

    # Keep the whole output beside the runs
    path = ROOT / "build/blocks/crossings.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(report))
    print(f"crossings: figures of every run in {path}")
    if failures:
        sys.exit(f"crossings: {failures} of {len(jobs)} runs failed")


if __name__ == "__main__":
    main()
