# Noise figures from the held core

import math
import os
import sys

import numpy as np

from .bench import exit_with
from .waveform import MeasureError

BOLTZMANN = 1.380649e-23
# Transfer of the held core is taken at this frequency, where its outputs integrate
TRANSFER_HZ = 10e6


def windowed(frequency, density, window):
    """Variance of the output over an integration window, from a one-sided density in V/sqrt(Hz).

    Integrating for a time T weights the spectrum of the integrated node by 4 sin^2(pi f T).
    """
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectrum is too short or not in rising frequency")
    weight = 4 * np.sin(np.pi * frequency * window) ** 2
    values = density**2 * weight
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(frequency)))


def input_referred(variance, alpha, transfer, window):
    """Input noise: output noise over the windowed gain from the residue input to the held outputs."""
    gain = alpha * transfer * 2 * math.pi * TRANSFER_HZ * window
    if gain <= 0:
        raise MeasureError(f"the windowed gain {gain:.4g} is not positive")
    return math.sqrt(variance) / gain


def reset_noise(temperature, c1, co, gain):
    """kT/C of both reset integration nodes a side, referred to the input through the total gain."""
    return math.sqrt(2 * BOLTZMANN * temperature * (c1 + co)) / (gain * co)


def sample_noise(temperature, alpha, cs):
    """Sampled kT/C on the gate node, whose capacitance is Cs/alpha, referred through alpha, both sides."""
    return math.sqrt(2 * BOLTZMANN * temperature / (alpha * cs))


def read_values(*paths):
    found = {}
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        for line in path.read_text().splitlines():
            if "=" in line:
                name, _, value = line.partition("=")
                try:
                    found[name.strip()] = float(value.split()[0])
                except (ValueError, IndexError):
                    raise MeasureError(f"{path}: unreadable line {line!r}") from None
    for name in ("alpha", "gain", "window_ns", "transfer"):
        if name not in found or not math.isfinite(found[name]):
            raise MeasureError(f"no value for {name} in {', '.join(map(str, paths))}")
    return found


def read_spectrum(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] < 2:
        raise MeasureError(f"{path} holds no spectrum")
    return rows[:, 0], rows[:, 1]


def figures(folder, temperature, c1, co, cs):
    values = read_values(folder / "noise_values.txt", folder / "noise_transfer.txt")
    frequency, density = read_spectrum(folder / "noise.dat")
    window = values["window_ns"] * 1e-9
    pair = input_referred(windowed(frequency, density, window), values["alpha"], values["transfer"], window)
    reset = reset_noise(temperature, c1, co, values["gain"])
    return {
        "noise_uv": math.hypot(pair, reset) * 1e6,
        "pair_noise_uv": pair * 1e6,
        "reset_noise_uv": reset * 1e6,
        "ktc_uv": sample_noise(temperature, values["alpha"], cs) * 1e6,
    }


if __name__ == "__main__":
    c1, co, cs = map(float, sys.argv[1:4])
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    exit_with("noise", lambda folder, vdd: figures(folder, kelvin, c1, co, cs))
