# Offset figure

from .bench import conversion_wave, exit_with
from .conversions import conversions, two_point_gain

CONVERSIONS = 5


def figures(wave, vdd):
    found = conversions(wave, vdd, CONVERSIONS)
    step, zero = found[3], found[4]
    gain = two_point_gain(step, zero)
    return {"offset_mv": (zero.output / gain - zero.sampled) * 1e3, "offset_gain": gain}


if __name__ == "__main__":
    exit_with("offset", lambda folder, vdd: figures(conversion_wave(folder / "offset.dat"), vdd))
