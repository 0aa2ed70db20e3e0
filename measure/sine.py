# Sampled sine figures

import sys

from .bench import conversion_wave, exit_with
from .conversions import conversions
from .waveform import MeasureError


def figures(wave, vdd, count, warmup):
    found = conversions(wave, vdd, count - warmup, skip=warmup)
    if not found:
        raise MeasureError("no conversion after the warm-up")
    for number, conversion in enumerate(found, start=1):
        print(f"conversion {number}: input {conversion.sampled * 1e3:+.3f} mV, output {conversion.output * 1e3:+.2f} mV,"
              f" gain {conversion.gain:.3f}, ready {conversion.integration * 1e9:.3f} ns after the clock edge")
    gains = [conversion.gain for conversion in found]
    return {"gain_min": min(gains), "gain_max": max(gains), "smallest_input_mv": min(abs(c.sampled) for c in found) * 1e3}


if __name__ == "__main__":
    count, warmup = int(sys.argv[1]), int(sys.argv[2])
    exit_with("sine", lambda folder, vdd: figures(conversion_wave(folder / "sine.dat"), vdd, count, warmup))
