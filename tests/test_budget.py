# Error budget tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import budget  # noqa: E402
from gmid import COLUMNS  # noqa: E402


# Gain and headroom

def test_gain_at_hand_point():
    # 0.6 * 11.6 * (0.96 * 500/210 * 0.84 + 0.33) = 6.96 * (1.92 + 0.33)
    assert budget.gain(0.6, 11.6, 0.96, 500e-15, 210e-15, 0.16, 0.33) == pytest.approx(15.66, rel=1e-9)


def test_gain_loss_lowers_gain():
    without = budget.gain(0.6, 11.6, 0.96, 500e-15, 210e-15, 0.0, 0.33)
    with_loss = budget.gain(0.6, 11.6, 0.96, 500e-15, 210e-15, 0.16, 0.33)
    assert without - with_loss == pytest.approx(0.6 * 11.6 * 0.96 * 500 / 210 * 0.16, rel=1e-9)


def test_final_drop_adds_stop_latency():
    assert budget.final_drop(0.264, 500e-6, 210e-15, 60e-12) == pytest.approx(0.264 + 0.142857, rel=1e-5)


def test_headroom_window_at_slow():
    low, high = budget.headroom_window(1.08, 0.528, 0.2, 0.146)
    assert low == pytest.approx(0.264, abs=1e-9)
    assert high == pytest.approx(0.47, abs=1e-9)


# Time-stepped conversion

def test_saturation_is_square_law_in_triode():
    assert budget.saturation(0.2, 0.1) == 1.0
    assert budget.saturation(0.05, 0.1) == pytest.approx(0.75, rel=1e-9)
    assert budget.saturation(-0.1, 0.1) == 0.0


def conversion_point(drift):
    rows = budget.curve(synthetic_table(), 0.5)
    return {"vdd": 1.2, "c1": 300e-15, "co": 200e-15, "gate_start": 0.35, "drift": drift,
            "alpha": 0.7, "tail_drop": 0.0, "rows": rows, "cascode_rows": rows, "width": 100.0,
            "cascode_width": 100.0, "line_on": 0.8, "dv2": 0.2, "t_stop": 50e-12, "replica": 0.2}


def test_conversion_without_drift_matches_hand_gain():
    point = conversion_point(0.0)
    result = budget.conversion(point, 1e-4, step=0.1e-12)
    # Allow 5%: each cascode's own vgs follows its side's current, which the hand equation leaves out
    expected = budget.gain(0.7, 20.0, 1.2 - result["c1_on"], 300e-15, 200e-15, 0.0, result["dv4"])
    assert result["differential"] / 1e-4 == pytest.approx(expected, rel=0.05)
    assert result["m"] == pytest.approx(0.0, abs=1e-9)


def test_conversion_drift_lowers_gain_and_overdrive():
    steady = budget.conversion(conversion_point(0.0), 1e-4)
    drifting = budget.conversion(conversion_point(0.05), 1e-4)
    assert drifting["m"] > 0.1
    assert drifting["gate_stop"] < steady["gate_stop"]
    assert drifting["stop"] > steady["stop"]


def test_conversion_sign_follows_the_sampler():
    point = conversion_point(0.0)
    assert budget.conversion(point, 1e-3)["differential"] > 0
    assert budget.conversion(point, -1e-3)["differential"] < 0


# Offset, noise and energy

def test_pair_offset():
    # sqrt(2) * 4 mV um / sqrt(32 um2) / 0.5
    assert budget.pair_offset(4e-3, 32.0, 0.5) == pytest.approx(2e-3, rel=1e-9)


def test_length_offset_ignores_sign_of_sensitivity():
    expected = math.sqrt(2) * 2.0 * 0.002 / 2 / 10 / 0.5
    assert budget.length_offset(2.0, 0.002, 4, 10.0, 0.5) == pytest.approx(expected, rel=1e-9)
    assert budget.length_offset(-2.0, 0.002, 4, 10.0, 0.5) == pytest.approx(expected, rel=1e-9)


def test_noise_terms():
    assert budget.pair_noise(300.0, 1.0, 10.0, 1e-12, 0.5) == pytest.approx(81.41e-6, rel=1e-3)
    assert budget.reset_noise(300.0, 500e-15, 210e-15, 16.0) == pytest.approx(22.83e-6, rel=1e-3)
    assert budget.sample_noise(300.0, 0.9e-12, 0.6) == pytest.approx(123.86e-6, rel=1e-3)


def test_integrator_energy():
    # 2 * 1.2 V * (500 fF * 0.96 V + 210 fF * 0.33 V)
    assert budget.integrator_energy(1.2, 500e-15, 0.96, 210e-15, 0.33) * 1e12 == pytest.approx(1.31832, rel=1e-6)


# Table lookups

def synthetic_table():
    vgs = np.linspace(0.0, 1.4, 281)
    rows = []
    for vsb, shift in ((0.0, 0.0), (0.2, 0.05)):
        current = 1e-7 * np.exp((vgs - 0.2 - shift) / 0.05)
        rows.append(np.column_stack([np.full_like(vgs, 0.5), np.full_like(vgs, vsb), vgs, current,
                                     np.full_like(vgs, 20.0), current / 10, np.full_like(vgs, 2e-15),
                                     np.full_like(vgs, 5e-16), np.full_like(vgs, 1e9),
                                     np.full_like(vgs, 0.8), np.zeros_like(vgs)]))
    data = np.vstack(rows)
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def test_vgs_at_density_with_body_bias():
    table = synthetic_table()
    assert budget.vgs_at_density(table, 0.5, 1e-7) == pytest.approx(0.2, abs=1e-6)
    assert budget.vgs_at_density(table, 0.5, 1e-7, 0.1) == pytest.approx(0.225, abs=1e-6)
    assert budget.vgs_at_density(table, 0.5, 1e-7 * math.e) == pytest.approx(0.25, abs=1e-4)


def test_gate_charge_up_to_supply():
    rows = budget.curve(synthetic_table(), 0.5)
    assert budget.gate_charge(rows, 1.2) * 1e15 == pytest.approx(2.4, rel=1e-9)


def test_missing_length_fails():
    with pytest.raises(budget.TableError):
        budget.curve(synthetic_table(), 0.13)


def test_falling_or_negative_current_fails():
    for value in (-1e-9, 1.0):
        table = synthetic_table()
        table["id_per_um"][100] = value
        with pytest.raises(budget.TableError):
            budget.curve(table, 0.5)


# Missing and garbled inputs

def write_table(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_table_fails(tmp_path):
    with pytest.raises(budget.TableError):
        budget.load_table(tmp_path / "gmid_nmos_tt_27.csv")


def test_garbled_tables_fail(tmp_path):
    header = ",".join(COLUMNS)
    good = ",".join(["0.5"] * len(COLUMNS))
    assert budget.load_table(write_table(tmp_path / "good.csv", [header, good]))["vgs"][0] == 0.5
    cases = {"text.csv": [header, good.replace("0.5", "abc", 1)],
             "short.csv": [header, good, "0.5,0.5"],
             "header.csv": [header],
             "renamed.csv": [header.replace("gm_over_id", "gmid"), good],
             "nan.csv": [header, good.replace("0.5", "nan", 1)],
             "empty.csv": [""]}
    for name, lines in cases.items():
        with pytest.raises(budget.TableError):
            budget.load_table(write_table(tmp_path / name, lines))


def test_garbled_delays_fail(tmp_path):
    with pytest.raises(budget.TableError):
        budget.load_delays(tmp_path / "delay.csv")
    with pytest.raises(budget.TableError):
        budget.load_delays(write_table(tmp_path / "bad.csv", ["corner,fo4", "typical,fast"]))
    with pytest.raises(budget.TableError):
        budget.load_delays(write_table(tmp_path / "short.csv", ["corner,fo4", "typical,5e-11"]))


def test_mismatch_reader(tmp_path):
    path = write_table(tmp_path / "mismatch.lib", [".param sg13g2_lv_nmos_delvto_mm  = 0.004",
                                                   ".param sg13g2_lv_nmos_factuo_mm = 0.006",
                                                   ".param sg13g2_lv_nmos_dl_mm = 3e-9"])
    assert budget.read_mismatch(path) == pytest.approx({"avt": 0.004, "abeta": 0.006, "sigma_l_um": 0.003})
    with pytest.raises(budget.TableError):
        budget.read_mismatch(write_table(tmp_path / "partial.lib", [".param sg13g2_lv_nmos_delvto_mm = 0.004"]))


def test_budget_exits_without_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "OUT", tmp_path)
    with pytest.raises(SystemExit) as stop:
        budget.main()
    assert stop.value.code not in (0, None)
