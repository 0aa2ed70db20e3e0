#!/usr/bin/env python3
# Error budget beside the benches

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import budget

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "compare"
CONFIG = "signoff/residue_amp.toml"
CORNERS = ("typical", "slow", "fast")
RUNS = [("gain", corner) for corner in CORNERS] + [("energy", "typical")]
VALUE = re.compile(r"\b(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")
AGREEMENT = 0.10

# Budget key, bench key, scale of the budget's figure, unit
FIGURES = (("gain", "gain", 1, "V/V"), ("integration", "integration_ns", 1e9, "ns"),
           ("clock_to_tail", "clock_to_tail_ps", 1e12, "ps"), ("gate_start", "gate_cm_tail_on_v", 1, "V"),
           ("gate_mid", "gate_cm_mid_v", 1, "V"), ("gate_stop", "gate_cm_stop_v", 1, "V"),
           ("c1_stop", "c1_at_stop_v", 1, "V"), ("dv4", "final_cm_drop_v", 1, "V"),
           ("replica", "replica_level_v", 1, "V"))


def run_bench(job):
    bench, corner = job
    folder = OUT / f"{bench}_{corner}"
    print(f"  running {bench} at {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    for log in folder.glob(f"spec/{bench}/{corner}/post.log"):
        text += log.read_text()
    values = {name: float(value) for name, value in VALUE.findall(text)}
    if bench not in ("gain", "energy") or not values:
        raise SystemExit(f"compare: {bench} at {corner} printed no figures (exit {done.returncode})")
    return job, values


def budget_points():
    design = tomllib.loads(budget.DESIGN.read_text())
    tables = budget.load_tables()
    fo4 = budget.load_delays(budget.OUT / "delay.csv")
    points = {corner: budget.operating_point(design, tables, fo4, corner, process, vdd, temp)
              for corner, process, vdd, temp in budget.CORNERS if corner in CORNERS}
    return design, tables, points


def row(label, estimate, bench, unit):
    if bench is None:
        print(f"  {label:<34} {estimate:>10.3f} {'no value':>10} {unit:<4}")
        return False
    error = estimate / bench - 1 if bench else float("inf")
    agrees = abs(error) <= AGREEMENT
    print(f"  {label:<34} {estimate:>10.3f} {bench:>10.3f} {unit:<4} {error * 100:+7.1f}%  "
          f"{'agrees' if agrees else 'DIFFERS'}")
    return agrees


def main():
    print("Error budget beside the gain and energy benches (schematic)")
    try:
        design, tables, points = budget_points()
    except budget.TableError as error:
        sys.exit(f"compare: {error} (run make tables first)")
    with ThreadPoolExecutor(len(RUNS)) as pool:
        results = dict(pool.map(run_bench, RUNS))

    agreed = []
    print(f"\n  {'figure':<34} {'budget':>10} {'bench':>10}")
    for corner in CORNERS:
        print(f" {corner}")
        bench = results["gain", corner]
        for key, name, scale, unit in FIGURES:
            agreed.append(row(key, points[corner][key] * scale, bench.get(name), unit))

    energy = budget.report_energy([], design, tables, points["typical"])
    bench = results["energy", "typical"]
    print(" typical energy")
    splits = (("integrator", ("integrator: C1 and outputs", "integrator: beta1 step",
                              "integrator: replicas in the bias pulse"), "energy_integrator_pj"),
              ("cascode line", ("cascode line step",), "energy_line_pj"),
              ("detect", ("detect: tail gate", "detect: sense step and logic"), "energy_detect_pj"),
              ("total", tuple(energy), "energy_pj"))
    for label, keys, name in splits:
        agreed.append(row(label, sum(energy[key] for key in keys) * 1e12, bench.get(name), "pJ"))
    print(f"\n{agreed.count(True)} of {len(agreed)} figures agree within {AGREEMENT:.0%}")


if __name__ == "__main__":
    main()
