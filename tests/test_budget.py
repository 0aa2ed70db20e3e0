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


def test_cgd_loss_known_point():
    # Coupling 0.01, C1 swing 10 times the gate: x = 0.1
    assert budget.cgd_loss(10e-15, 990e-15, 10.0, 1.0) == pytest.approx(1 - (1 - math.exp(-0.1)) / 0.1, rel=1e-9)
    assert budget.cgd_loss(10e-15, 990e-15, 10.0, 1.0) == pytest.approx(0.04837, rel=1e-3)
    assert budget.cgd_loss(20e-15, 980e-15, 10.0, 1.0) > budget.cgd_loss(10e-15, 990e-15, 10.0, 1.0)


def test_headroom_window_at_slow():
    low, high = budget.headroom_window(1.08, 0.528, 0.2, 0.146)
    assert low == pytest.approx(0.264, abs=1e-9)
    assert high == pytest.approx(0.47, abs=1e-9)


# Large-signal timeline

def test_timeline_both_outputs_falling():
    # C1 nodes reach the cascodes at 1/1.1 and 1/0.9, detect at t = 1.5, stop at 1.6
    assert budget.timeline_output((1.1, 0.9), (1.1, 0.9), 1.0, 1.0, 1.0, 0.5, 0.1) == pytest.approx(0.32, rel=1e-9)


def test_timeline_second_output_starts_before_detect():
    # The first output alone brings the common mode down by 0.111 when the second starts
    assert budget.timeline_output((1.1, 0.9), (1.1, 0.9), 1.0, 1.0, 1.0, 0.15, 0.1) == pytest.approx(0.25, rel=1e-9)


def test_timeline_swapped_inputs_swap_sign():
    assert budget.timeline_output((0.9, 1.1), (0.9, 1.1), 1.0, 1.0, 1.0, 0.5, 0.1) == pytest.approx(-0.32, rel=1e-9)


def test_timeline_detect_before_second_output():
    # Detect at 1/1.1 + 0.2/1.1, when the first output alone has fallen by 0.2
    end = 1 / 1.1 + 0.2 / 1.1 + 0.1
    expected = 1.1 * (end - 1 / 1.1) - 0.9 * (end - 1 / 0.9)
    assert budget.timeline_output((1.1, 0.9), (1.1, 0.9), 1.0, 1.0, 1.0, 0.1, 0.1) == pytest.approx(expected, rel=1e-9)
    assert budget.timeline_output((0.9, 1.1), (0.9, 1.1), 1.0, 1.0, 1.0, 0.1, 0.1) == pytest.approx(-expected, rel=1e-9)


def test_timeline_uses_phase1_for_c1_and_phase2_for_outputs():
    starts = (1 / 1.05, 1 / 0.95)
    end = (1 + 1.1 * starts[0] + 0.9 * starts[1]) / 2 + 0.1
    expected = 1.1 * (end - starts[0]) - 0.9 * (end - starts[1])
    assert expected == pytest.approx(0.21925, rel=1e-4)
    assert budget.timeline_output((1.05, 0.95), (1.1, 0.9), 1.0, 1.0, 1.0, 0.5, 0.1) == pytest.approx(expected, rel=1e-9)


def test_timeline_matches_gain_equation_for_small_input():
    alpha, gm_id, c1, co, dv1, dv2, t_stop, current = 0.6, 12.0, 500e-15, 210e-15, 1.0, 0.26, 60e-12, 500e-6
    vg = alpha * 1e-5
    currents = (current * math.exp(gm_id * vg / 2), current * math.exp(-gm_id * vg / 2))
    output = budget.timeline_output(currents, currents, c1, dv1, co, dv2, t_stop)
    expected = budget.gain(alpha, gm_id, dv1, c1, co, 0.0, budget.final_drop(dv2, current, co, t_stop))
    assert output / 1e-5 == pytest.approx(expected, rel=1e-3)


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


def test_pair_currents_follow_the_curve():
    rows = budget.curve(synthetic_table(), 0.5)
    high, low = budget.pair_currents(rows, 0.3, 0.01)
    assert high / low == pytest.approx(math.exp(0.01 / 0.05), rel=1e-6)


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
