# Measurement code tests

import math

import numpy as np
import pytest

from measure import droop, noise, offset, startup
from measure.conversions import conversions, small_and_large
from measure.waveform import MeasureError, crossings, read

VDD = 1.2
PERIOD = 4e-9


def synthetic(inputs, gain=16.0, output_offset=0.0, step=5e-12, lag=0.3e-9, integration=1.2e-9, decay=0.0, tail=-PERIOD / 4):
    """A run with known sampled inputs and outputs: clock edges at 2 ns + k 4 ns."""
    count = len(inputs)
    time = np.arange(0, 2e-9 + count * PERIOD + tail, step)
    phase = np.mod(time - 2e-9, PERIOD)
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    clk[time < 2e-9] = 0.0
    early = np.where((phase >= lag) & (phase < PERIOD / 2 + 0.2e-9), 0.0, VDD)
    early[time < 2e-9 + lag] = VDD
    ready = np.where((phase >= integration) & (phase < PERIOD / 2 + 0.1e-9), VDD, 0.0)
    ready[time < 2e-9] = 0.0
    index = np.clip(np.floor((time - 2e-9 - lag - 0.5e-9) / PERIOD).astype(int) + 1, 0, count - 1)
    difference = np.array(inputs)[index]
    held = np.clip(np.floor((time - 2e-9) / PERIOD).astype(int), 0, count - 1)
    since = np.clip(phase - integration, 0, None)
    output = (gain * np.array(inputs)[held] + output_offset) * (1 - decay * since * 1e9)
    output[time < 2e-9] = 0.0
    return {"time": time, "clk": clk, "early": early, "ready": ready, "inp": VDD / 2 + difference / 2,
            "inn": VDD / 2 - difference / 2, "outp": 0.8 + output / 2, "outn": 0.8 - output / 2}


def test_conversions_known_gain():
    wave = synthetic([0.004, -0.004, 0.033, -0.033], gain=16.0)
    found = conversions(wave, VDD, 4)
    assert [round(c.sampled * 1e3, 6) for c in found] == [4.0, -4.0, 33.0, -33.0]
    assert all(c.gain == pytest.approx(16.0, rel=1e-6) for c in found)
    assert found[0].integration == pytest.approx(1.2e-9, abs=10e-12)


def test_conversions_catch_a_missing_ready():
    wave = synthetic([0.004, -0.004, 0.004])
    wave["ready"][(wave["time"] > 6e-9) & (wave["time"] < 9e-9)] = 0.0
    with pytest.raises(MeasureError, match="ready never rose"):
        conversions(wave, VDD, 3)


def test_conversions_catch_a_wrong_count():
    with pytest.raises(MeasureError, match="expected"):
        conversions(synthetic([0.004, -0.004]), VDD, 3)


def test_small_and_large_picks_the_worse_sign_in_either_order():
    wave = synthetic([0.004, -0.004, 0.033, -0.033], gain=16.0, output_offset=0.01)
    found = conversions(wave, VDD, 4)
    small, share = small_and_large(*found)
    assert small == pytest.approx(16.0, rel=1e-6)
    assert share == pytest.approx(100.0, abs=1e-3)
    for shrunk, kept in ((2, 3), (3, 2)):
        found = conversions(wave, VDD, 4)
        found[shrunk].output = (found[shrunk].output - 0.01) * 0.95 + 0.01
        found[kept].output = (found[kept].output - 0.01) * 0.99 + 0.01
        assert small_and_large(*found)[1] == pytest.approx(95.0, abs=1e-3)


def test_small_and_large_rejects_a_swapped_sign():
    found = conversions(synthetic([0.004, -0.004, 0.033, -0.033], gain=-16.0), VDD, 4)
    with pytest.raises(MeasureError, match="not positive"):
        small_and_large(*found)


def test_offset_known_answer():
    wave = synthetic([0.0] * offset.WARMUP + [0.004, 0.0], gain=16.0, output_offset=16.0 * 0.0015)
    result = offset.figures(wave, VDD)
    assert result["offset_mv"] == pytest.approx(1.5, rel=1e-4)
    assert result["offset_gain"] == pytest.approx(16.0, rel=1e-6)


def test_droop_takes_the_larger_magnitude_in_either_order():
    for held in ([0.033, -0.033], [0.02, -0.033], [0.033, -0.02]):
        inputs = [0.0] * droop.WARMUP + held
        wave = synthetic(inputs, gain=16.0, decay=0.002, tail=-0.5e-9)
        expected = max(abs(16 * value) for value in held) * 0.002 * 2 * 1e3
        assert droop.figures(wave, VDD)["droop_mv"] == pytest.approx(expected, rel=0.02)


def test_first_good():
    assert startup.first_good([16, 16, 16]) == 1
    assert startup.first_good([5, 16, 16, 16]) == 2
    assert startup.first_good([16, 5, 16, 16]) == 3
    assert startup.first_good([16, 16, 19, 16]) == 4
    assert startup.first_good([16, 16, 16, 19]) == 5


def test_window_weighting_of_an_integrated_white_noise():
    frequency = np.logspace(2, 14, 20001)
    amplitude, window = 1e-3, 1e-9
    variance = noise.windowed(frequency, amplitude / frequency, window)
    assert variance == pytest.approx(2 * math.pi**2 * amplitude**2 * window, rel=0.01)


def test_input_referred_noise_divides_by_the_windowed_gain():
    assert noise.input_referred(4e-6, 0.5, 2.0) == pytest.approx(2e-3, rel=1e-9)
    assert noise.input_referred(4e-6, 0.5, 4.0) == pytest.approx(1e-3, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.input_referred(4e-6, -0.5, 2.0)


def test_noise_devices_are_the_names_that_others_extend():
    spectra = {"onoise_spectrum": 1, "onoise_m.x1.m1": 2, "onoise_m.x1.m1_id": 3, "onoise_m.x1.m1_flicker": 4,
               "onoise_r.x2.r1": 5, "onoise_r.x2.r1_thermal": 6}
    assert noise.devices(spectra) == {"m.x1.m1": 2, "r.x2.r1": 5}


def test_noise_spectra_must_be_readable(tmp_path):
    path = tmp_path / "noise.dat"
    with pytest.raises(MeasureError, match="missing"):
        noise.read_spectra(path)
    rows = "".join(f" {1e6 * (k + 1):g} {1e6 * (k + 1):g} 1e-9 2e-9\n" for k in range(12))
    path.write_text(" frequency frequency onoise_spectrum onoise_m.x1.m1\n" + rows)
    frequency, spectra = noise.read_spectra(path)
    assert len(frequency) == 12 and set(spectra) == {"onoise_spectrum", "onoise_m.x1.m1"}
    path.write_text(" frequency frequency onoise_m.x1.m1\n" + rows.replace(" 1e-9 2e-9", " 2e-9"))
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        noise.read_spectra(path)
    path.write_text(" frequency frequency onoise_spectrum onoise_m.x1.m1\n" + rows.replace("2e-9", "x", 1))
    with pytest.raises(MeasureError, match="unreadable"):
        noise.read_spectra(path)


def test_sample_noise_known_answer():
    assert noise.sample_noise(300.0, 1.0, 1e-12) == pytest.approx(91.0e-6, rel=0.01)


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, values, 0.25) == [0.25, 2.25]
    assert crossings(time, values, 0.25, rising=False) == [1.75]


def test_read_fails_on_missing_garbled_or_short_files(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read(tmp_path / "none.dat", ["v(a)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 x\n 2e-9 1\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read(garbled, ["a"])
    short = tmp_path / "short.dat"
    short.write_text(" time v(a)\n 0 1 2\n 1e-9 1 2\n 2e-9 1 2\n")
    with pytest.raises(MeasureError, match="width"):
        read(short, ["a"])
    absent = tmp_path / "absent.dat"
    absent.write_text(" time v(a)\n 0 1\n 1e-9 1\n 2e-9 1\n")
    with pytest.raises(MeasureError, match="no column"):
        read(absent, ["b"])


def test_noise_values_must_be_complete(tmp_path):
    values = tmp_path / "values.txt"
    values.write_text("alpha = 0.6\ngain = 16\n")
    with pytest.raises(MeasureError, match="no value"):
        noise.read_values(values)
    values.write_text("alpha = 0.6\ngain = x\n")
    with pytest.raises(MeasureError, match="unreadable"):
        noise.read_values(values)


def test_conversions_skip_a_warm_up_without_ready():
    wave = synthetic([0.0, 0.0, 0.004, -0.004], gain=16.0)
    wave["ready"][wave["time"] < 9e-9] = 0.0
    with pytest.raises(MeasureError, match="ready never rose"):
        conversions(wave, VDD, 4)
    found = conversions(wave, VDD, 2, skip=2)
    assert [round(c.sampled * 1e3, 6) for c in found] == [4.0, -4.0]
