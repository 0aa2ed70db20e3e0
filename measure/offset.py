# Offset figure

from .bench import conversion_wave, exit_with
from .conversions import WARMUP, conversions, two_point_gain

CONVERSIONS = 2


def figures(wave, vdd):
    step, zero = conversions(wave, vdd, CONVERSIONS, skip=WARMUP)
    gain = two_point_gain(step, zero)
    return {"offset_mv": (zero.output / gain - zero.sampled) * 1e3, "offset_gain": gain}


if __name__ == "__main__":
    exit_with("offset", lambda folder, vdd: figures(conversion_wave(folder / "offset.dat"), vdd))
