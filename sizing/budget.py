#!/usr/bin/env python3
# Residue amplifier error budget

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from gmid import COLUMNS, CORNERS, MODELS, OUT, table_name

DESIGN = Path(__file__).resolve().parent / "design_point.toml"
# Kit mismatch coefficients come from the SG13G2 ngspice model sg13g2_moslv_mismatch.lib. The kit's
# sg13g2_moslv_mod_mismatch.lib draws delvto and factuo with these sigmas over sqrt(W*L in um2),
# and draws l with the dl sigma on every instance whatever its area.
MISMATCH = MODELS / "sg13g2_moslv_mismatch.lib"
BOLTZMANN = 1.380649e-23
FEMTO = 1e-15
TYPICAL_KELVIN = 300.15
SMALL_INPUT = 0.004
LARGE_INPUT = 0.033

# Limits of the specification
GAIN_LIMITS = (12.0, 18.0)
LARGE_SIGNAL_MIN = 0.97
INTEGRATION_MAX = 1.6e-9
OFFSET_MAX = 2.5e-3
NOISE_MAX = 200e-6
ENERGY_MAX = 2e-12
RATIO_TOLERANCE = 0.1


class TableError(Exception):
    pass


# Gain, headroom and loss equations

def gain(alpha, gm_id, dv1, c1, co, m, dv4):
    return alpha * gm_id * (dv1 * c1 / co * (1 - m) + dv4)


def final_drop(dv2, current, co, t_stop):
    return dv2 + current / co * t_stop


def cgd_loss(cgd, c_node, gm_id, dv1):
    # Integrate the Cgd feedback over the C1 ramp, because the C1 nodes swing (gm/ID)*dV1 times
    # the gate and the bare ratio Cgd/(Cgd + Cnode) would understate the loss by that factor
    x = cgd / (cgd + c_node) * gm_id * dv1
    return 1 - (1 - math.exp(-x)) / x


def headroom_window(vdd, vod, c1_node, vdsat):
    return vod / 2, vdd - vod / 2 - (c1_node + vdsat)


def timeline_output(phase1, phase2, c1, dv1, co, dv2, t_stop):
    starts = [c1 * dv1 / current for current in phase1]
    first, second = sorted(range(2), key=lambda k: starts[k])

    # Find when the output common mode has fallen by dV2
    if phase2[first] * (starts[second] - starts[first]) / (2 * co) >= dv2:
        detect = starts[first] + 2 * co * dv2 / phase2[first]
    else:
        detect = ((2 * co * dv2 + phase2[first] * starts[first] + phase2[second] * starts[second])
                  / (phase2[first] + phase2[second]))

    end = detect + t_stop
    drops = [phase2[k] / co * max(0.0, end - starts[k]) for k in range(2)]
    return drops[0] - drops[1]


# Offset, noise and energy terms

def pair_offset(avt, area_um2, alpha):
    return math.sqrt(2) * avt / math.sqrt(area_um2) / alpha


def length_offset(dlnid_dl, sigma_l_um, instances, gm_id, alpha):
    return math.sqrt(2) * abs(dlnid_dl) * sigma_l_um / math.sqrt(instances) / gm_id / alpha


def pair_noise(kelvin, gamma, gm_id, charge, alpha):
    return math.sqrt(4 * BOLTZMANN * kelvin * gamma / (gm_id * charge)) / alpha


def reset_noise(kelvin, c1, co, amplifier_gain):
    return math.sqrt(2 * BOLTZMANN * kelvin * (c1 / co ** 2 + 1 / co)) / amplifier_gain


def sample_noise(kelvin, cs, alpha):
    # The top plate opens first, so the frozen charge sees Cs/alpha
    return math.sqrt(2 * BOLTZMANN * kelvin / (alpha * cs))


def integrator_energy(vdd, c1, dv1, co, dv4):
    return 2 * vdd * (c1 * dv1 + co * dv4)


def series(a, b):
    return a * b / (a + b)


# Table and design readers

def load_table(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    if len(rows) < 2 or tuple(rows[0]) != COLUMNS:
        raise TableError(f"{path}: no header or no rows")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise TableError(f"{path}: {error}") from error
    if data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise TableError(f"{path}: garbled rows")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def load_delays(path):
    try:
        with open(path, newline="") as handle:
            delays = {row["corner"]: float(row["fo4"]) for row in csv.DictReader(handle)}
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise TableError(f"{path}: {error}") from error
    missing = [corner for corner, *_ in CORNERS if not 0 < delays.get(corner, 0) < 1e-9]
    if missing:
        raise TableError(f"{path}: no delay for {', '.join(missing)}")
    return delays


def read_mismatch(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    values = {name: float(value) for name, value in
              re.findall(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)}
    try:
        return {"avt": values["sg13g2_lv_nmos_delvto_mm"],
                "abeta": values["sg13g2_lv_nmos_factuo_mm"],
                "sigma_l_um": values["sg13g2_lv_nmos_dl_mm"] * 1e6}
    except KeyError as error:
        raise TableError(f"{path}: no {error}") from error


def curve(table, l_um, vsb=0.0):
    mask = np.isclose(table["l_um"], l_um) & np.isclose(table["vsb"], vsb)
    if not mask.any():
        raise TableError(f"no rows at l={l_um} um, vsb={vsb} V")
    rows = {name: column[mask] for name, column in table.items()}
    steps = np.concatenate([np.diff(rows["vgs"]), np.diff(rows["id_per_um"]), rows["id_per_um"][:1]])
    if np.any(steps <= 0):
        raise TableError(f"sweep at l={l_um} um is not rising")
    return rows


def vgs_at_density(table, l_um, density, vsb=0.0):
    grid = np.unique(table["vsb"])
    values = [np.interp(np.log(density), np.log(rows["id_per_um"]), rows["vgs"])
              for rows in (curve(table, l_um, v) for v in grid)]
    return float(np.interp(vsb, grid, values))


def at_vgs(rows, vgs, column):
    return float(np.interp(vgs, rows["vgs"], rows[column]))


def pair_currents(rows, vgs, differential):
    # Fit log(ID) locally, because the 5 mV table step is coarse against millivolt differences
    near = np.abs(rows["vgs"] - vgs) < 0.06
    fit = np.polyfit(rows["vgs"][near] - vgs, np.log(rows["id_per_um"][near]), 3)
    return tuple(math.exp(np.polyval(fit, sign * differential / 2)) for sign in (1, -1))


def gate_charge(rows, vdd):
    grid = np.append(rows["vgs"][rows["vgs"] < vdd], vdd)
    return float(np.trapezoid(np.interp(grid, rows["vgs"], rows["cgg_per_um"]), grid))


def load_tables():
    tables = {}
    for device in ("nmos", "pmos"):
        for _, process, _, temp in CORNERS:
            tables[device, process, temp] = load_table(OUT / table_name(device, process, temp))
    return tables


# Operating point at one corner

def operating_point(design, tables, fo4, corner, process, vdd, temp):
    bias, pair, cascode = design["bias"], design["pair"], design["cascode"]
    nmos = tables["nmos", process, temp]
    rows = curve(nmos, pair["l_um"])

    # Bias the pair at beta1*VDD above the replica, both at zero body bias since they share a source level
    vcmi = vgs_at_density(nmos, pair["l_um"], bias["replica_ua_per_um"] * 1e-6)
    vgs = vcmi + bias["beta1"] * vdd
    width = pair["w_um"] * pair["instances"]
    gm_id = at_vgs(rows, vgs, "gm_over_id")
    current = at_vgs(rows, vgs, "id_per_um") * width
    c_gate = at_vgs(rows, vgs, "cgg_per_um") * width
    c_gd = at_vgs(rows, vgs, "cgd_per_um") * width

    # Collect the capacitances
    sampler = design["sampler"]
    cs = sampler["cs_ff"] * FEMTO
    c_boost = sampler["gate_boost_ff"] * FEMTO
    c_rest = c_gate + sampler["gate_wiring_ff"] * FEMTO
    alpha = cs / (cs + c_boost + c_rest)
    c1 = design["integrator"]["c1_ff"] * FEMTO
    co = sum(design["output"].values()) * FEMTO

    # Settle the C1 node where the cascodes conduct, with their body effect
    cascode_width = cascode["w_um"] * cascode["instances"]
    density = current / cascode_width
    c1_node = 0.0
    for _ in range(20):
        vgs_cascode = vgs_at_density(nmos, cascode["l_um"], density, c1_node)
        c1_node = vcmi + bias["beta3"] * vdd - vgs_cascode
    cascode_rows = curve(nmos, cascode["l_um"])
    cascode_gm_id = float(np.interp(np.log(density), np.log(cascode_rows["id_per_um"]),
                                    cascode_rows["gm_over_id"]))
    cascode_gate = at_vgs(cascode_rows, vgs_cascode, "cgg_per_um") * cascode_width

    # Scale the delays by the FO4 delay
    scale = fo4[corner] / fo4["slow"]
    t_stop = design["integrator"]["t_stop_ps"] * 1e-12 * scale
    phase_delay = design["integrator"]["phase_delay_ps"] * 1e-12 * scale

    dv1 = vdd - c1_node
    dv2 = bias["reference_ratio"] * vdd
    dv4 = final_drop(dv2, current, co, t_stop)
    m = cgd_loss(c_gd, cs + c_boost + c_rest - c_gd, gm_id, dv1)
    small_gain = gain(alpha, gm_id, dv1, c1, co, m, dv4)

    # Follow the large-signal timeline with the pair's own curve
    ratios = []
    for vin in (SMALL_INPUT, LARGE_INPUT):
        phase1 = [i * width for i in pair_currents(rows, vgs, alpha * vin * (1 - m))]
        phase2 = [i * width for i in pair_currents(rows, vgs, alpha * vin)]
        ratios.append(timeline_output(phase1, phase2, c1, dv1, co, dv2, t_stop) / vin)

    charge = c1 * dv1 + co * dv4
    return {"vdd": vdd, "vcmi": vcmi, "vgs": vgs, "gm_id": gm_id, "current": current,
            "alpha": alpha, "m": m, "dv1": dv1, "dv2": dv2, "dv4": dv4, "c1_node": c1_node,
            "vdsat": 2 / cascode_gm_id, "t_stop": t_stop, "gain": small_gain, "large": ratios[1] / ratios[0],
            "charge": charge, "integration": phase_delay + charge / current, "c1": c1, "co": co,
            "cs": cs, "c_boost": c_boost, "c_rest": c_rest, "cascode_gate": cascode_gate,
            "gamma": at_vgs(rows, vgs, "gamma"), "dlnid_dl": at_vgs(rows, vgs, "dlnid_dl"),
            "cascode_gm_id": cascode_gm_id,
            "cascode_dlnid_dl": at_vgs(cascode_rows, vgs_cascode, "dlnid_dl")}


# Report

ROWS = (("vcmi (V)", "vcmi", 1), ("pair vgs (V)", "vgs", 1), ("gm/ID (1/V)", "gm_id", 1),
        ("ID per side (uA)", "current", 1e6), ("alpha", "alpha", 1), ("Cgd loss m", "m", 1),
        ("dV1 (V)", "dv1", 1), ("C1 node (V)", "c1_node", 1), ("dV2 (V)", "dv2", 1),
        ("dV4 (V)", "dv4", 1), ("t_stop (ps)", "t_stop", 1e12))


def item(results, name, value, unit, limit, ok):
    results.append(ok)
    print(f"  {name:<40} {value:>10} {unit:<4} {limit:<16} {'meets' if ok else 'MISSES'}")


def term(name, value, unit):
    print(f"  {name:<40} {value:>10.3f} {unit}")


def report_corners(results, points):
    print("\nOperating point")
    print(" " * 24 + "".join(f"{corner:>11}" for corner in points))
    for label, key, factor in ROWS:
        print(f"  {label:<22}" + "".join(f"{point[key] * factor:>11.3f}" for point in points.values()))

    print("\nChecks across corners")
    low, high = GAIN_LIMITS
    for corner, point in points.items():
        item(results, f"gain, {corner}", f"{point['gain']:.2f}", "V/V", f"{low:g} to {high:g}",
             low <= point["gain"] <= high)
    for corner, point in points.items():
        item(results, f"gain at 33 mV over 4 mV, {corner}", f"{point['large'] * 100:.1f}", "%",
             f">= {LARGE_SIGNAL_MIN * 100:g}", point["large"] >= LARGE_SIGNAL_MIN)
    for corner, point in points.items():
        low, high = headroom_window(point["vdd"], point["gain"] * LARGE_INPUT, point["c1_node"],
                                    point["vdsat"])
        item(results, f"final common-mode drop, {corner}", f"{point['dv4']:.3f}", "V",
             f"{low:.3f} to {high:.3f}", low <= point["dv4"] <= high)
    for corner in ("slow", "slow_hot"):
        value = points[corner]["integration"]
        item(results, f"integration time, {corner}", f"{value * 1e9:.3f}", "ns",
             f"<= {INTEGRATION_MAX * 1e9:g}", value <= INTEGRATION_MAX)


def report_offset(results, design, mismatch, point):
    pair, cascode = design["pair"], design["cascode"]
    area = pair["w_um"] * pair["l_um"] * pair["instances"]
    cascode_area = cascode["w_um"] * cascode["l_um"] * cascode["instances"]
    alpha, gm_id, sigma_l = point["alpha"], point["gm_id"], mismatch["sigma_l_um"]

    # Refer the cascode terms through the C1 step they shift
    through_c1 = point["c1"] / point["co"] / point["gain"]
    offsets = {
        "pair threshold": pair_offset(mismatch["avt"], area, alpha),
        "pair current factor": pair_offset(mismatch["abeta"], area, alpha) / gm_id,
        "pair length draw": length_offset(point["dlnid_dl"], sigma_l, pair["instances"], gm_id, alpha),
        "cascode threshold": pair_offset(mismatch["avt"], cascode_area, 1) * through_c1,
        "cascode length draw": length_offset(point["cascode_dlnid_dl"], sigma_l, cascode["instances"],
                                             point["cascode_gm_id"], 1) * through_c1}
    print("\nOffset sigma at typical (switch injection is not estimated)")
    for name, value in offsets.items():
        term(name, value * 1e3, "mV")
    total = math.sqrt(sum(value ** 2 for value in offsets.values()))
    item(results, "offset sigma, typical", f"{total * 1e3:.3f}", "mV", f"<= {OFFSET_MAX * 1e3:g}",
         total <= OFFSET_MAX)


def report_noise(results, point):
    pair = pair_noise(TYPICAL_KELVIN, point["gamma"], point["gm_id"], point["charge"], point["alpha"])
    noise = {"pair": pair,
             "C1 and output resets": reset_noise(TYPICAL_KELVIN, point["c1"], point["co"], point["gain"])}
    print(f"\nInput-referred noise at typical (pair gamma {point['gamma']:.2f} from the table)")
    for name, value in noise.items():
        term(name, value * 1e6, "uV")
    total = math.sqrt(sum(value ** 2 for value in noise.values()))
    item(results, "amplifier noise, typical", f"{total * 1e6:.1f}", "uV", f"<= {NOISE_MAX * 1e6:g}",
         total <= NOISE_MAX)
    term("sample kT/C, reported apart", sample_noise(TYPICAL_KELVIN, point["cs"], point["alpha"]) * 1e6, "uV")


def report_energy(results, design, tables, point):
    vdd = point["vdd"]
    line = design["cascode_line"]
    line_boost = line["boost_ff"] * FEMTO
    line_rest = line["fixed_ff"] * FEMTO + point["cascode_gate"]
    energy = {
        "integrator charge": integrator_energy(vdd, point["c1"], point["dv1"], point["co"], point["dv4"]),
        "gate boost capacitors": 2 * vdd ** 2 * series(point["c_boost"], point["cs"] + point["c_rest"]),
        "cascode line boost": vdd ** 2 * series(line_boost, line_rest),
        # The detect pulls the line to ground, so the replica recharges it to vcmi every conversion
        "cascode line restore": vdd * (line_boost + line_rest) * point["vcmi"],
        "detect reference capacitor": vdd ** 2 * design["detect"]["reference_ff"] * FEMTO}

    # Charge every switched gate from the table at its own length
    for switch in design["switch"]:
        rows = curve(tables[switch["device"], "tt", 27], switch["l_um"])
        key = f"gates on {switch['net']}"
        charge = gate_charge(rows, vdd) * switch["w_um"] * switch["count"]
        energy[key] = energy.get(key, 0.0) + vdd * charge

    print("\nEnergy per conversion at typical (phase generator and detect logic, phase line wiring")
    print("and the replica's bias pulse are not included)")
    for name, value in energy.items():
        term(name, value * 1e12, "pJ")
    total = sum(energy.values())
    item(results, "energy per conversion, typical", f"{total * 1e12:.3f}", "pJ",
         f"<= {ENERGY_MAX * 1e12:g}", total <= ENERGY_MAX)
    return line_boost / (line_boost + line_rest)


def report_ratios(results, design, point, beta3):
    bias = design["bias"]
    beta1 = point["c_boost"] / (point["c_boost"] + point["cs"] + point["c_rest"])
    reference = design["detect"]["reference_ff"] / (2 * design["output"]["detect_coupling_ff"])
    print(f"\nRatios set by capacitors, against the design point (tolerance {RATIO_TOLERANCE:.0%})")
    for name, value, chosen in (("gate boost beta1", beta1, bias["beta1"]),
                                ("cascode line beta3", beta3, bias["beta3"]),
                                ("reference Cr/(2 Ca)", reference, bias["reference_ratio"])):
        item(results, name, f"{value:.3f}", "", f"{chosen:g}", abs(value / chosen - 1) <= RATIO_TOLERANCE)


def main():
    print("Residue amplifier error budget: an estimate from the gm/ID and delay tables and the")
    print("hand equations of the design, not a simulation of the circuit")
    try:
        design = tomllib.loads(DESIGN.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"budget: {DESIGN}: {error}")
    if design["supply"]["vdd"] != CORNERS[0][2]:
        sys.exit(f"budget: {DESIGN.name} supply differs from the typical corner's {CORNERS[0][2]} V")
    try:
        tables = load_tables()
        fo4 = load_delays(OUT / "delay.csv")
        mismatch = read_mismatch(MISMATCH)
        points = {corner: operating_point(design, tables, fo4, corner, process, vdd, temp)
                  for corner, process, vdd, temp in CORNERS}
    except TableError as error:
        sys.exit(f"budget: {error} (run sizing/gmid.py first)")
    except KeyError as error:
        sys.exit(f"budget: {DESIGN.name} has no {error}")
    print(f"  tables in {OUT}, design point {DESIGN.name}")
    print(f"  kit mismatch: A_vt {mismatch['avt'] * 1e3:.2f} mV um, A_beta {mismatch['abeta'] * 100:.2f} % um,"
          f" sigma dL {mismatch['sigma_l_um'] * 1e3:.1f} nm per instance")

    results = []
    typical = points["typical"]
    report_corners(results, points)
    report_offset(results, design, mismatch, typical)
    report_noise(results, typical)
    beta3 = report_energy(results, design, tables, typical)
    report_ratios(results, design, typical, beta3)
    print(f"\n{results.count(True)} of {len(results)} items meet their limits (estimate)")


if __name__ == "__main__":
    main()
