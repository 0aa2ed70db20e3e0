# Clock-stop figures

from .bench import conversion_wave, exit_with
from .conversions import WARMUP, conversions

CONVERSIONS = 3


def figures(wave, vdd):
    found = conversions(wave, vdd, CONVERSIONS, skip=WARMUP)
    return {"first_after_stop_gain": [found[1].gain, found[2].gain]}


if __name__ == "__main__":
    exit_with("idle", lambda folder, vdd: figures(conversion_wave(folder / "idle.dat"), vdd))
