# Offset figure

from .bench import conversion_wave, exit_with
from .conversions import conversions
from .waveform import MeasureError

CONVERSIONS = 5


def figures(wave, vdd):
    found = conversions(wave, vdd, CONVERSIONS)
    step, zero = found[3], found[4]
    span = step.sampled - zero.sampled
    if span <= 0:
        raise MeasureError("the step input is not above the zero input")
    gain = (step.output - zero.output) / span
    if gain <= 0:
        raise MeasureError(f"gain {gain:.4g} is not positive")
    return {"offset_mv": (zero.output / gain - zero.sampled) * 1e3, "offset_gain": gain}


if __name__ == "__main__":
    exit_with("offset", lambda folder, vdd: figures(conversion_wave(folder / "offset.dat"), vdd))
