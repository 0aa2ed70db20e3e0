# Gain bench figures

import sys

import numpy as np

from .bench import exit_with
from .conversions import conversions, small_and_large
from .waveform import MeasureError, at, crossings, read, slope

PROBES = {"gate_p": "xdut.gate_p", "gate_n": "xdut.gate_n", "c1p": "xdut.xintegrator.c1p", "c1n": "xdut.xintegrator.c1n",
          "cascode": "xdut.cascode", "tail": "xdut.tail", "vcmi": "xdut.vcmi", "first": "xdut.xdetect.first"}
CONVERSIONS = 8


def load(path):
    wave = read(path, ["inp", "inn", "outp", "outn", "ready", "clk", "xdut.sample_early", *PROBES.values()])
    wave["early"] = wave.pop("xdut.sample_early")
    for short, name in PROBES.items():
        wave[short] = wave.pop(name)
    return wave


def diagnostics(wave, vdd, conversion, c1):
    """Operating points of one conversion that the design review asks to see; c1 is the C1 capacitance a side."""
    time = wave["time"]
    start, ready = conversion.start, conversion.ready
    middle = start + (ready - start) / 2
    detect = next((moment for moment in crossings(time, wave["first"], vdd / 2) if start < moment < ready), None)
    if detect is None:
        raise MeasureError(f"the detect never fired in the conversion at {start * 1e9:.3f} ns")
    cutoff = next((moment for moment in crossings(time, wave["tail"], vdd / 2, rising=False) if moment > detect), None)
    if cutoff is None:
        raise MeasureError(f"the tail never turned off after the detect at {detect * 1e9:.3f} ns")
    common = (wave["outp"] + wave["outn"]) / 2
    inside = (time > start) & (time < ready)
    if not inside.any():
        raise MeasureError("no samples between the clock edge and ready")
    peak_index = np.flatnonzero(inside)[np.argmax(common[inside])]
    turn_on = next((moment for moment in crossings(time, common, common[peak_index] - 0.01, rising=False)
                    if moment > time[peak_index]), None)
    if turn_on is None:
        raise MeasureError("the outputs never started to fall")
    slope_mid = -(slope(time, wave["c1p"], middle, 50e-12) + slope(time, wave["c1n"], middle, 50e-12)) / 2
    return {
        "pair_current_mid_ua": slope_mid * c1 * 1e6,
        "gate_cm_mid_v": (at(time, wave["gate_p"], middle) + at(time, wave["gate_n"], middle)) / 2,
        "c1_at_cascode_on_v": (at(time, wave["c1p"], turn_on) + at(time, wave["c1n"], turn_on)) / 2,
        "cascode_at_detect_v": at(time, wave["cascode"], detect),
        "replica_level_v": at(time, wave["vcmi"], middle),
        "stop_latency_ps": (cutoff - detect) * 1e12,
        "final_cm_drop_v": common[peak_index] - at(time, common, ready),
    }


def figures(wave, vdd, c1):
    found = conversions(wave, vdd, CONVERSIONS)
    plus_small, minus_small, plus_large, minus_large = found[4:8]
    gain, large_signal_pct = small_and_large(plus_small, minus_small, plus_large, minus_large)
    result = {
        "gain": gain,
        "large_signal_pct": large_signal_pct,
        "integration_ns": max(conversion.integration for conversion in found) * 1e9,
    }
    result |= diagnostics(wave, vdd, plus_small, c1)
    return result


if __name__ == "__main__":
    c1 = float(sys.argv[1])
    exit_with("gain", lambda folder, vdd: figures(load(folder / "gain.dat"), vdd, c1))
