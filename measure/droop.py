# Droop figure

from .bench import conversion_wave, exit_with
from .conversions import WARMUP, conversions
from .waveform import MeasureError, at

CONVERSIONS = 2
WINDOW = 2e-9


def droop(wave, conversion):
    """Change of the differential output over the window that starts at ready."""
    time = wave["time"]
    if conversion.ready + WINDOW > time[-1]:
        raise MeasureError("the run ends inside the droop window")
    difference = wave["outp"] - wave["outn"]
    return at(time, difference, conversion.ready + WINDOW) - at(time, difference, conversion.ready)


def figures(wave, vdd):
    held = conversions(wave, vdd, CONVERSIONS, skip=WARMUP)
    if held[0].sampled <= 0 or held[1].sampled >= 0:
        raise MeasureError("the held conversions are not of the expected signs")
    return {"droop_mv": max(abs(droop(wave, conversion)) for conversion in held) * 1e3}


if __name__ == "__main__":
    exit_with("droop", lambda folder, vdd: figures(conversion_wave(folder / "droop.dat"), vdd))
