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


class TableError(Exception):
    pass


# Gain, headroom and loss equations

def gain(alpha, gm_id, dv1, c1, co, m, dv4):
    return alpha * gm_id * (dv1 * c1 / co * (1 - m) + dv4)


def final_drop(dv2, current, co, t_stop):
    return dv2 + current / co * t_stop


def headroom_window(vdd, vod, c1_node, vdsat):
    return vod / 2, vdd - vod / 2 - (c1_node + vdsat)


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

def density_at(rows, vgs):
    return float(np.exp(np.interp(vgs, rows["vgs"], np.log(rows["id_per_um"]))))


def saturation(vds, vdsat):
    # Scale the saturated current down in triode, as a square-law device would
    if vds >= vdsat:
        return 1.0
    x = max(vds, 0.0) / vdsat
    return x * (2 - x)


def capacitances(design, rows, vgs):
    sampler, pair = design["sampler"], design["pair"]
    width = pair["w_um"] * pair["instances"]
    cgd = at_vgs(rows, vgs, "cgd_per_um") * width
    cgg = at_vgs(rows, vgs, "cgg_per_um") * width
    cs = sampler["cs_ff"] * FEMTO
    gate_total = cs + cgg + pair["neutral_ff"] * FEMTO + (sampler["gate_wiring_ff"]
                                                         + sampler["switch_overlap_ff"]) * FEMTO
    return {"cs": cs, "cgg": cgg, "cgd": cgd, "gate_total": gate_total,
            "alpha": cs / gate_total,
            # The C1 node pulls each gate through its own Cgd and the opposite neutralization capacitor
            "drift": (cgd + pair["neutral_ff"] * FEMTO) / gate_total}


def reference_levels(design, tables, process, temp, vdd):
    reference, pair = design["reference"], design["pair"]
    nmos, pmos = tables["nmos", process, temp], tables["pmos", process, temp]
    source = density_at(curve(pmos, reference["source_l_um"]), vdd) * reference["source_w_um"]
    replica = vgs_at_density(nmos, pair["l_um"], source / reference["replica_w_um"])
    line = design["cascode_line"]
    line_hold = vgs_at_density(nmos, design["cascode"]["l_um"], line["replica_ua"] * 1e-6 / line["replica_w_um"])
    return replica, source, line_hold


def operating_point(design, tables, fo4, corner, process, vdd, temp):
    pair, reference = design["pair"], design["reference"]
    nmos = tables["nmos", process, temp]
    rows = curve(nmos, pair["l_um"])
    width = pair["w_um"] * pair["instances"]
    replica, replica_current, line_hold = reference_levels(design, tables, process, temp, vdd)

    # Step the joined top plates by beta1 above the replica's level
    caps = capacitances(design, rows, replica + 0.1)
    top_total = 2 * (caps["cs"] + caps["cgg"]) + reference["top_rest_ff"] * FEMTO
    step = reference["step_ff"] * FEMTO
    beta1 = step / (step + top_total)
    gate_start = replica + beta1 * vdd - reference["opening_drop_v"]
    caps = capacitances(design, rows, gate_start)

    # Step the cascode line by beta3 above its replica's level
    line = design["cascode_line"]
    cascode_width = design["cascode"]["w_um"]
    cascode_gate = at_vgs(curve(nmos, design["cascode"]["l_um"]), line_hold, "cgg_per_um") * cascode_width * 2
    line_step = line["step_ff"] * FEMTO
    line_rest = line["fixed_ff"] * FEMTO + cascode_gate
    beta3 = line_step / (line_step + line_rest)

    # Sum the output capacitance and the detect's sense node
    co = sum(design["output"].values()) * FEMTO
    detect = design["detect"]
    sense_total = (2 * detect["coupling_ff"] + detect["step_ff"] + detect["regenerate_ff"]
                   + detect["sense_rest_ff"]) * FEMTO
    trip = inverter_trip(tables, process, temp, vdd, detect["first_p_um"], detect["first_n_um"])
    sense_start = vdd + detect["sense_residue_v"] - vdd * detect["step_ff"] * FEMTO / sense_total
    # The output common mode falls this far before the sense node reaches the first inverter's trip point
    dv2 = max(0.0, sense_start - trip) * sense_total / (2 * detect["coupling_ff"] * FEMTO)

    timing = design["timing"]
    point = {
        "vdd": vdd, "replica": replica, "replica_current": replica_current, "beta1": beta1,
        "gate_start": gate_start, "alpha": caps["alpha"], "drift": caps["drift"], "cs": caps["cs"],
        "c_rest": caps["gate_total"] - caps["cs"], "beta3": beta3, "line_on": line_hold + beta3 * vdd,
        "line_hold": line_hold, "line_step": line_step, "line_rest": line_rest, "co": co,
        "c1": design["integrator"]["c1_ff"] * FEMTO, "dv2": dv2, "trip": trip,
        "rows": rows, "cascode_rows": curve(nmos, design["cascode"]["l_um"]), "width": width,
        "cascode_width": cascode_width, "tail_drop": design["tail"]["drop_v"],
        "clock_to_tail": timing["clock_to_tail_gates"] * fo4[corner],
        "t_stop": timing["stop_gates"] * fo4[corner], "t_ready": timing["ready_gates"] * fo4[corner]}

    small = conversion(point, SMALL_INPUT)
    large = conversion(point, LARGE_INPUT)
    point.update(small)
    point["gain"] = small["differential"] / SMALL_INPUT
    point["large"] = large["differential"] / LARGE_INPUT / point["gain"]
    point["integration"] = point["clock_to_tail"] + small["stop"] + point["t_ready"]
    point["gm_id"] = at_vgs(rows, gate_start - point["tail_drop"], "gm_over_id")
    point["gamma"] = at_vgs(rows, gate_start - point["tail_drop"], "gamma")
    point["dlnid_dl"] = at_vgs(rows, gate_start - point["tail_drop"], "dlnid_dl")
    cascode_vgs = point["line_on"] - point["c1_stop"]
    point["cascode_gm_id"] = at_vgs(point["cascode_rows"], cascode_vgs, "gm_over_id")
    point["cascode_dlnid_dl"] = at_vgs(point["cascode_rows"], cascode_vgs, "dlnid_dl")
    point["vdsat"] = 2 / point["cascode_gm_id"]
    point["stop_term"] = point["current"] / co * point["t_stop"]
    point["hand_gain"] = gain(point["alpha"], point["gm_id"], vdd - point["c1_on"], point["c1"], co,
                              point["m"], point["dv4"])
    return point


def inverter_trip(tables, process, temp, vdd, wp, wn):
    # Find where the inverter's two devices carry the same saturated current
    nrows = curve(tables["nmos", process, temp], 0.13)
    prows = curve(tables["pmos", process, temp], 0.13)
    grid = np.linspace(0.05, vdd - 0.05, 400)
    difference = [wn * density_at(nrows, v) - wp * density_at(prows, vdd - v) for v in grid]
    return float(np.interp(0.0, difference, grid))


def conversion(point, vin, step=1e-12):
    # Step both sides through one amplify phase from the tail turning on
    vdd, c1, co = point["vdd"], point["c1"], point["co"]
    c1_node = [vdd, vdd]
    output = [vdd, vdd]
    stop, time, currents, c1_on, gates = None, 0.0, [0.0, 0.0], None, []
    while stop is None or time < stop:
        if time > 20e-9:
            raise TableError("the model's conversion never stops")
        gate = point["gate_start"] - point["drift"] * (vdd - sum(c1_node) / 2)
        for side, sign in ((0, 1), (1, -1)):
            # The sampler inverts: the bottom plates move from the input to vcm
            vgs = gate - sign * point["alpha"] * vin / 2 - point["tail_drop"]
            vdsat = 2 / at_vgs(point["rows"], vgs, "gm_over_id")
            currents[side] = (point["width"] * density_at(point["rows"], vgs)
                              * saturation(c1_node[side] - point["tail_drop"], vdsat))
            cascode = point["line_on"] - vgs_of_density(point["cascode_rows"],
                                                         currents[side] / point["cascode_width"])
            if c1_node[side] > cascode:
                c1_node[side] -= currents[side] * step / c1
            else:
                c1_node[side] = cascode
                output[side] = max(output[side] - currents[side] * step / co, c1_node[side])
        gates.append(gate)
        if c1_on is None and max(output) < vdd:
            c1_on = max(c1_node)
        if stop is None and vdd - sum(output) / 2 >= point["dv2"]:
            stop = time + point["t_stop"]
        time += step
    if c1_on is None:
        raise TableError("the model's outputs never fall before the stop")
    gate_mid = gates[len(gates) // 2]
    overdrive_start = point["gate_start"] - point["replica"]
    return {"differential": output[0] - output[1], "stop": stop, "dv4": vdd - sum(output) / 2,
            "c1_stop": sum(c1_node) / 2, "gate_stop": gate, "current": sum(currents) / 2,
            "m": 1 - (gate_mid - point["replica"]) / overdrive_start, "gate_mid": gate_mid, "c1_on": c1_on,
            "charge": c1 * (vdd - sum(c1_node) / 2) + co * (vdd - sum(output) / 2)}


def vgs_of_density(rows, density):
    return float(np.interp(np.log(max(density, 1e-12)), np.log(rows["id_per_um"]), rows["vgs"]))


# Report

ROWS = (("replica level (V)", "replica", 1), ("beta1", "beta1", 1), ("gate at tail on (V)", "gate_start", 1),
        ("gate at mid (V)", "gate_mid", 1), ("gate at stop (V)", "gate_stop", 1),
        ("overdrive kept, 1 - m", "m", -1), ("alpha", "alpha", 1), ("gm/ID at tail on (1/V)", "gm_id", 1),
        ("beta3", "beta3", 1), ("C1 node, cascodes on (V)", "c1_on", 1), ("C1 node at stop (V)", "c1_stop", 1),
        ("detect trip point (V)", "trip", 1), ("dV2, detect (V)", "dv2", 1), ("dV4, final drop (V)", "dv4", 1),
        ("stop term (V)", "stop_term", 1), ("clock to tail (ps)", "clock_to_tail", 1e12),
        ("tail on to stop (ps)", "stop", 1e12), ("hand gain (V/V)", "hand_gain", 1))


def item(results, name, value, unit, limit, ok):
    results.append(ok)
    print(f"  {name:<40} {value:>10} {unit:<4} {limit:<16} {'meets' if ok else 'MISSES'}")


def term(name, value, unit):
    print(f"  {name:<40} {value:>10.3f} {unit}")


def shown(point, key, factor):
    # Print the kept overdrive as 1 - m
    return 1 - point[key] if factor == -1 else point[key] * factor


def report_corners(results, points):
    print("\nOperating point (time-stepped conversion at 4 mV)")
    print(" " * 30 + "".join(f"{corner:>11}" for corner in points))
    for label, key, factor in ROWS:
        print(f"  {label:<28}" + "".join(f"{shown(point, key, factor):>11.3f}" for point in points.values()))

    print("\nChecks across corners")
    low, high = GAIN_LIMITS
    for corner, point in points.items():
        item(results, f"gain, {corner}", f"{point['gain']:.2f}", "V/V", f"{low:g} to {high:g}",
             low <= point["gain"] <= high)
    for corner, point in points.items():
        item(results, f"gain at 33 mV over 4 mV, {corner}", f"{point['large'] * 100:.1f}", "%",
             f">= {LARGE_SIGNAL_MIN * 100:g}", point["large"] >= LARGE_SIGNAL_MIN)
    for corner, point in points.items():
        low, high = headroom_window(point["vdd"], point["gain"] * LARGE_INPUT, point["c1_on"],
                                    point["vdsat"])
        value = point["dv2"] + point["stop_term"]
        item(results, f"dV2 plus stop term, {corner}", f"{value:.3f}", "V",
             f"{low:.3f} to {high:.3f}", low <= value <= high)
    for corner in ("slow", "slow_hot"):
        value = points[corner]["integration"]
        item(results, f"integration time, {corner}", f"{value * 1e9:.3f}", "ns",
             f"<= {INTEGRATION_MAX * 1e9:g}", value <= INTEGRATION_MAX)


def report_offset(results, design, mismatch, point):
    pair, cascode = design["pair"], design["cascode"]
    area = pair["w_um"] * pair["l_um"] * pair["instances"]
    cascode_area = cascode["w_um"] * cascode["l_um"]
    alpha, gm_id, sigma_l = point["alpha"], point["gm_id"], mismatch["sigma_l_um"]

    # Refer the cascode terms through the C1 step they shift
    through_c1 = point["c1"] / point["co"] / point["gain"]
    offsets = {
        "pair threshold": pair_offset(mismatch["avt"], area, alpha),
        "pair current factor": pair_offset(mismatch["abeta"], area, alpha) / gm_id,
        "pair length draw": length_offset(point["dlnid_dl"], sigma_l, pair["instances"], gm_id, alpha),
        "cascode threshold": pair_offset(mismatch["avt"], cascode_area, 1) * through_c1,
        "cascode length draw": length_offset(point["cascode_dlnid_dl"], sigma_l, 1,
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
    vdd, co, c1 = point["vdd"], point["co"], point["c1"]
    detect = design["detect"]
    step = design["reference"]["step_ff"] * FEMTO
    line = design["cascode_line"]
    tail_gate = gate_charge(curve(tables["nmos", "tt", 27], 0.13), vdd) * design["tail"]["w_um"]
    bias_time = design["timing"]["bias_pulse_ns"] * 1e-9
    energy = {
        "integrator: C1 and outputs": 2 * vdd * point["charge"],
        "integrator: beta1 step": vdd ** 2 * series(step, 2 * (point["cs"] + point["c_rest"])),
        "integrator: replicas in the bias pulse":
            vdd * (point["replica_current"] + line["replica_ua"] * 1e-6) * bias_time,
        "cascode line step": vdd ** 2 * series(point["line_step"], point["line_rest"]),
        "detect: tail gate": vdd * tail_gate,
        "detect: sense step and logic": vdd ** 2 * (detect["step_ff"] + detect["tail_gate_ff"]) * FEMTO}
    print("\nEnergy per conversion at typical (the phase generator, the sampler's bootstrap kicks and the")
    print("fight between the detect's pull-ups and its trip pull-downs are not included)")
    for name, value in energy.items():
        term(name, value * 1e12, "pJ")
    total = sum(energy.values())
    item(results, "energy per conversion, typical", f"{total * 1e12:.3f}", "pJ",
         f"<= {ENERGY_MAX * 1e12:g}", total <= ENERGY_MAX)
    return energy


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
    report_energy(results, design, tables, typical)
    print(f"\n{results.count(True)} of {len(results)} items meet their limits (estimate)")


if __name__ == "__main__":
    main()
