#!/usr/bin/env python3
# gm/ID and delay tables

import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "sizing"
RUN = OUT / "run"
NGSPICE_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = NGSPICE_DIR / "models"
OSDI = NGSPICE_DIR / "osdi" / "psp103.osdi"

LENGTHS_UM = (0.13, 0.2, 0.25, 0.3, 0.5, 1.0, 2.0)
VSB = (0.0, 0.1, 0.2, 0.3)
WIDTH_UM = 5.0
DL_UM = 0.005
VDS = 0.6
VGS_MAX = 1.4
VGS_STEP = 0.005
POINTS = round(VGS_MAX / VGS_STEP) + 1
BOLTZMANN = 1.380649e-23

GMID_RUNS = [(device, process, temp)
             for device in ("nmos", "pmos")
             for process, temp in (("tt", -40), ("tt", 27), ("tt", 105), ("ss", -40),
                                   ("ss", 105), ("ff", -40), ("ff", 105))]
CORNERS = (("typical", "tt", 1.2, 27), ("slow", "ss", 1.08, -40), ("fast", "ff", 1.32, 105),
                 ("slow_hot", "ss", 1.08, 105), ("fast_cold", "ff", 1.32, -40))
COLUMNS = ("l_um", "vsb", "vgs", "id_per_um", "gm_over_id", "gds_per_um", "cgg_per_um",
           "cgd_per_um", "ft", "gamma", "dlnid_dl")
OPVARS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cgd", "sid")

# Standard cell inv_1 sizes
INVERTER_N_UM = 0.74
INVERTER_P_UM = 1.12


class RunError(Exception):
    pass


def table_name(device, process, temp):
    return f"gmid_{device}_{process}_{temp}.csv"


def run_ngspice(name, deck):
    folder = RUN / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    (folder / "deck.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RunError(f"{name}: ngspice failed, see {folder / 'ngspice.log'}")
    return folder, log


def gmid_deck(device, process, temp):
    sign = 1 if device == "nmos" else -1
    lines = [f"* gm/ID sweep of sg13_lv_{device}, {process}, {temp} C",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".temp {temp}",
             f"vd d 0 {sign * VDS}",
             "vg g 0 0"]
    saves, writes = [], []

    # Place one device per length and body bias, and a longer twin for the length sensitivity
    for j, vsb in enumerate(VSB):
        lines.append(f"vb{j} b{j} 0 {-sign * vsb}")
        for i, length in enumerate(LENGTHS_UM):
            for tag, l_um in (("xm", length), ("xl", length + DL_UM)):
                instance = f"{tag}{i}_{j}"
                lines.append(f"{instance} d g 0 b{j} sg13_lv_{device} w={WIDTH_UM}u l={l_um:.4f}u")
                names = OPVARS if tag == "xm" else ("ids",)
                vectors = " ".join(f"@n.{instance}.nsg13_lv_{device}[{var}]" for var in names)
                saves.append(f"save {vectors}")
                writes.append(f"wrdata {instance}.dat {vectors}")

    # Sweep once, then write each device to its own file
    sweep = f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}"
    control = [".control", "set wr_singlescale"] + saves + [sweep] + writes + [".endc", ".end", ""]
    return "\n".join(lines + control)


def read_device(folder, instance, count):
    path = folder / f"{instance}.dat"
    if not path.exists():
        raise RunError(f"{path} missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RunError(f"{path}: {error}") from error
    if data.shape != (POINTS, count + 1) or not np.all(np.isfinite(data)):
        raise RunError(f"{path}: empty or short sweep ({data.shape[0]} rows)")
    return data


def gmid_table(job):
    device, process, temp = job
    name = f"gmid_{device}_{process}_{temp}"
    print(f"  running {name}", flush=True)
    folder, _ = run_ngspice(name, gmid_deck(device, process, temp))
    kt4 = 4 * BOLTZMANN * (temp + 273.15)
    rows = []

    for j, vsb in enumerate(VSB):
        for i, length in enumerate(LENGTHS_UM):
            data = read_device(folder, f"xm{i}_{j}", len(OPVARS))
            twin = read_device(folder, f"xl{i}_{j}", 1)
            ids, gm, gds, cgg, cgsol, cgdol, cgd, sid = np.abs(data[:, 1:]).T
            if np.any(ids <= 0):
                raise RunError(f"{name}: zero drain current at l={length} um")

            # Add the overlap terms, which PSP reports apart from the intrinsic cgg and cgd
            gate = cgg + cgsol + cgdol
            columns = (np.full(POINTS, length), np.full(POINTS, vsb), np.abs(data[:, 0]),
                       ids / WIDTH_UM, gm / ids, gds / WIDTH_UM, gate / WIDTH_UM, (cgd + cgdol) / WIDTH_UM,
                       gm / (2 * math.pi * gate), sid / (kt4 * np.maximum(gm, 1e-30)),
                       (np.log(np.abs(twin[:, 1])) - np.log(ids)) / DL_UM)
            rows += list(zip(*columns))

    path = OUT / table_name(device, process, temp)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows([f"{value:.6g}" for value in row] for row in rows)
    print(f"  wrote {path.relative_to(ROOT)} ({len(rows)} rows)", flush=True)


def delay_deck(corner, process, vdd, temp):
    lines = [f"* FO4 delay of the unit inverter, {corner} corner",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".temp {temp}",
             ".options method=gear reltol=1e-4",
             f"vdd vdd 0 {vdd}",
             f"vin n0 0 pulse(0 {vdd} 0.2n 50p 50p 0.95n 2n)"]

    # Chain stages x1 to x256, each loading the one before by four
    for k in range(5):
        size = 4 ** k
        lines += [f"xn{k} n{k + 1} n{k} 0 0 sg13_lv_nmos w={INVERTER_N_UM * size:.2f}u l=0.13u ng={size}",
                  f"xp{k} n{k + 1} n{k} vdd vdd sg13_lv_pmos w={INVERTER_P_UM * size:.2f}u l=0.13u ng={size}"]

    half = vdd / 2
    lines += [".tran 1p 4.4n",
              f".meas tran tphl trig v(n2) val={half} rise=2 targ v(n3) val={half} fall=2",
              f".meas tran tplh trig v(n2) val={half} fall=2 targ v(n3) val={half} rise=2",
              ".end", ""]
    return "\n".join(lines)


def delay_row(job):
    corner, process, vdd, temp = job
    name = f"delay_{corner}"
    print(f"  running {name}", flush=True)
    _, log = run_ngspice(name, delay_deck(*job))
    values = dict(re.findall(r"^\s*(tphl|tplh)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE))
    if set(values) != {"tphl", "tplh"}:
        raise RunError(f"{name}: measurement failed")
    tphl, tplh = float(values["tphl"]), float(values["tplh"])
    if not (0 < tphl < 1e-9 and 0 < tplh < 1e-9):
        raise RunError(f"{name}: implausible delay {tphl:.3g} s, {tplh:.3g} s")
    print(f"  {name}: FO4 {(tphl + tplh) / 2 * 1e12:.1f} ps", flush=True)
    return corner, process, vdd, temp, f"{tphl:.6g}", f"{tplh:.6g}", f"{(tphl + tplh) / 2:.6g}"


def main():
    if shutil.which("ngspice") is None:
        sys.exit("gmid: ngspice not found")
    if not (MODELS / "cornerMOSlv.lib").exists() or not OSDI.exists():
        sys.exit(f"gmid: SG13G2 models not found under {NGSPICE_DIR}")
    RUN.mkdir(parents=True, exist_ok=True)

    # Run at most two ngspice jobs at once
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            print(f"gm/ID tables: {len(GMID_RUNS)} runs", flush=True)
            list(pool.map(gmid_table, GMID_RUNS))
            print(f"delay table: {len(CORNERS)} runs", flush=True)
            delays = list(pool.map(delay_row, CORNERS))
    except RunError as error:
        sys.exit(f"gmid: {error}")

    path = OUT / "delay.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "process", "vdd", "temp_c", "tphl", "tplh", "fo4"))
        writer.writerows(delays)
    print(f"  wrote {path.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
