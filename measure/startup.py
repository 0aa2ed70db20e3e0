# Start-up figure

from .bench import conversion_wave, exit_with
from .conversions import conversions
from .waveform import MeasureError

RAMP = 200e-9
GAIN_LIMITS = (12.0, 18.0)


def first_good(gains, limits=GAIN_LIMITS):
    """Number, from 1, of the first conversion from which every gain lies within limits; one past the end if none."""
    good = len(gains) + 1
    for number in range(len(gains), 0, -1):
        if not limits[0] <= gains[number - 1] <= limits[1]:
            break
        good = number
    return good


def figures(wave, vdd, count=6):
    found = [conversion for conversion in conversions(wave, vdd, None, after=RAMP)]
    if len(found) != count:
        raise MeasureError(f"{len(found)} conversions after the ramp, {count} expected")
    gains = [conversion.gain for conversion in found]
    for number, gain in enumerate(gains, start=1):
        print(f"conversion {number} after the ramp: gain {gain:.3f}")
    return {"first_good": first_good(gains)}


if __name__ == "__main__":
    exit_with("startup", lambda folder, vdd: figures(conversion_wave(folder / "startup.dat"), vdd))
