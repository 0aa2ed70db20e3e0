# Gain bench figures

import sys

import numpy as np

from .bench import exit_with
from .conversions import WARMUP, conversions, small_and_large
from .waveform import MeasureError, at, crossings, read, slope

PROBES = {"early": "xdut.sample_early", "gate_p": "xdut.gate_p", "gate_n": "xdut.gate_n",
          "c1p": "xdut.xintegrator.c1p", "c1n": "xdut.xintegrator.c1n", "line": "xdut.xintegrator.line",
          "cascode": "xdut.cascode", "tail": "xdut.tail", "vtop": "xdut.vtop", "bias": "xdut.bias",
          "reset_b": "xdut.output_reset_b", "trip": "xdut.xdetect.trip", "twin": "twin_vtop"}
MEASURED = 6


def load(path):
    wave = read(path, ["inp", "inn", "outp", "outn", "ready", "clk", *PROBES.values()])
    for short, name in PROBES.items():
        wave[short] = wave.pop(name)
    return wave


def first(moments, after, before, what):
    found = next((moment for moment in moments if after < moment < before), None)
    if found is None:
        raise MeasureError(f"{what} not found between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return found


def average(wave, names, moment):
    return sum(at(wave["time"], wave[name], moment) for name in names) / len(names)


def timing(wave, vdd, conversion):
    """Edges of one conversion: tail on, detect trip, tail off."""
    time = wave["time"]
    start, ready = conversion.start, conversion.ready
    tail_on = first(crossings(time, wave["tail"], vdd / 2), start, ready, "tail turn-on")
    trip = first(crossings(time, wave["trip"], vdd / 2), tail_on, ready, "detect trip")
    tail_off = first(crossings(time, wave["tail"], vdd / 2, rising=False), trip, ready + 1e-12, "tail turn-off")
    return tail_on, trip, tail_off


def clock_to_tail(wave, vdd, edge):
    """Delay from a rising clock edge to the tail turning on."""
    tail_on = first(crossings(wave["time"], wave["tail"], vdd / 2), edge, edge + 2e-9, "tail turn-on")
    return tail_on - edge


def operating_points(wave, vdd, conversion, c1):
    """Levels inside one conversion that show where the core runs; c1 is the C1 node capacitance a side."""
    time = wave["time"]
    tail_on, trip, tail_off = timing(wave, vdd, conversion)
    middle = (tail_on + tail_off) / 2
    common = (wave["outp"] + wave["outn"]) / 2
    top = np.max(common[(time > tail_on) & (time < tail_off)])
    drop_at_trip = top - at(time, common, trip)
    final_drop = top - at(time, common, conversion.ready)
    current = -(slope(time, wave["c1p"], middle, 50e-12) + slope(time, wave["c1n"], middle, 50e-12)) / 2 * c1
    return {
        "gate_cm_tail_on_v": average(wave, ["gate_p", "gate_n"], tail_on + 20e-12),
        "gate_cm_mid_v": average(wave, ["gate_p", "gate_n"], middle),
        "gate_cm_stop_v": average(wave, ["gate_p", "gate_n"], tail_off),
        "c1_at_stop_v": average(wave, ["c1p", "c1n"], tail_off),
        "line_at_trip_v": at(time, wave["line"], trip),
        "pair_current_mid_ua": current * 1e6,
        "stop_latency_ps": (tail_off - trip) * 1e12,
        "stop_term_v": final_drop - drop_at_trip,
        "stop_term_share": (final_drop - drop_at_trip) / final_drop,
        "final_cm_drop_v": final_drop,
    }


def second_cascode_drop(wave, vdd, conversion):
    """Output common-mode drop when the lagging output starts to fall, in a large-input conversion."""
    time = wave["time"]
    tail_on, _, tail_off = timing(wave, vdd, conversion)
    inside = (time > tail_on) & (time < tail_off)
    lagging = "outp" if conversion.output > 0 else "outn"
    peak = np.max(wave[lagging][inside])
    moment = first(crossings(time, wave[lagging], peak - 0.01, rising=False), tail_on, tail_off, "second cascode turn-on")
    common = (wave["outp"] + wave["outn"]) / 2
    return np.max(common[inside]) - at(time, common, moment)


def low_output(wave, vdd, conversion):
    """Lower output when the tail turns off, in a large-input conversion."""
    _, _, tail_off = timing(wave, vdd, conversion)
    time = wave["time"]
    return min(at(time, wave["outp"], tail_off), at(time, wave["outn"], tail_off))


def reference(wave, vdd, edges):
    """Reference at the top-plate opening of each clock edge, and at the end of the bias pulse before it."""
    time = wave["time"]
    openings = [first(crossings(time, wave["early"], vdd / 2, rising=False), edge - 0.5e-9, edge + 0.5e-9,
                      "top-plate opening") for edge in edges]
    pulse_ends = [first(crossings(time, wave["bias"], vdd / 2, rising=False), edge - 4e-9, edge, "bias pulse end")
                  for edge in edges]
    at_opening = [at(time, wave["vtop"], moment - 20e-12) for moment in openings]
    in_pulse = [at(time, wave["vtop"], moment - 20e-12) for moment in pulse_ends]
    return at_opening, in_pulse


def figures(wave, vdd, c1):
    # Leave out the warm-up conversions, in which the references settle from the operating point
    edges = [edge for edge in crossings(wave["time"], wave["clk"], vdd / 2) if edge > 1e-9]
    if len(edges) < WARMUP + MEASURED:
        raise MeasureError(f"{len(edges)} clock edges, {WARMUP + MEASURED} expected")
    at_opening, in_pulse = reference(wave, vdd, edges[1:WARMUP + MEASURED])
    twin = float(np.median(wave["twin"]))
    early = {
        "reference_v": in_pulse[-1],
        "replica_level_v": twin,
        "reference_error_mv": abs(in_pulse[-1] - twin) * 1e3,
        "reference_step_mv": abs(at_opening[WARMUP - 1] - at_opening[WARMUP - 2]) * 1e3,
        "gate_reference_v": at_opening[-1],
        "clock_to_tail_ps": clock_to_tail(wave, vdd, edges[WARMUP]) * 1e12,
    }
    try:
        measured = conversions(wave, vdd, MEASURED, skip=WARMUP)
    except MeasureError:
        # Print what needs no finished conversion, so a run at a corner where ready never rises
        # still shows its reference and its clock-to-tail delay; the run itself still fails
        for key, value in early.items():
            print(f"{key} = {value:.6g}")
        raise
    plus_small, minus_small, plus_large, after_plus, minus_large, after_minus = measured
    gain, large_signal_pct = small_and_large(plus_small, minus_small, plus_large, minus_large)
    result = {
        "gain": gain,
        "large_signal_pct": large_signal_pct,
        "integration_ns": max(conversion.integration for conversion in measured) * 1e9,
        "memory_mv": abs(after_plus.output - after_minus.output) / gain * 1e3,
        **early,
        "cm_drop_second_cascode_v": second_cascode_drop(wave, vdd, plus_large),
        "low_output_33mv_v": low_output(wave, vdd, plus_large),
    }
    result |= operating_points(wave, vdd, plus_small, c1)
    return result


if __name__ == "__main__":
    c1 = float(sys.argv[1])
    exit_with("gain", lambda folder, vdd: figures(load(folder / "gain.dat"), vdd, c1))
