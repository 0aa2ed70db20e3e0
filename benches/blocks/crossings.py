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


def run(bench, corner):
    result = subprocess.run([sys.executable, str(ROOT / "benches/blocks/run.py"), bench, corner],
                            capture_output=True, text=True)
    return bench, corner, result.returncode, result.stdout + result.stderr


def main():
    # Run every block bench at every crossing, four at a time
    jobs = [(bench, corner) for bench in BENCHES for corner in CROSSINGS]
    print(f"crossings: {len(jobs)} runs, {WORKERS} at a time", flush=True)
    report = []
    with ThreadPoolExecutor(WORKERS) as pool:
        for bench, corner, code, output in pool.map(lambda job: run(*job), jobs):
            state = "ran" if code == 0 else "FAILED"
            print(f"{bench} at {corner}: {state}", flush=True)
            report.append(f"== {bench} at {corner}: {state}\n{output}")

    # Keep the whole output beside the runs
    path = ROOT / "build/blocks/crossings.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(report))
    print(f"crossings: figures of every run in {path}")


if __name__ == "__main__":
    main()
