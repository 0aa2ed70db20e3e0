# Noise figures from the held core

import math
import os
import sys

import numpy as np

from .bench import exit_with
from .waveform import MeasureError

BOLTZMANN = 1.380649e-23
CONTRIBUTORS = 5


def windowed(frequency, density, window):
    """Variance of the output over an integration window, from a one-sided density in V/sqrt(Hz).

    Integrating for a time T weights the spectrum of the integrated node by 4 sin^2(pi f T).
    """
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectrum is too short or not in rising frequency")
    weight = 4 * np.sin(np.pi * frequency * window) ** 2
    values = density**2 * weight
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(frequency)))


def step_response(frequency, real, window):
    """Step response at the window's end of a causal system, from the real part of its transfer.

    s(T) = (2/pi) integral of Re H(f) sin(2 pi f T) / f df, so a held output that integrates and one
    that has turned resistive are both taken as the circuit behaves.
    """
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the transfer sweep is too short or not in rising frequency")
    values = real * np.sin(2 * np.pi * frequency * window) / frequency
    return float(2 / np.pi * np.sum((values[1:] + values[:-1]) / 2 * np.diff(frequency)))


def read_transfer(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if rows.shape[1] < 3 or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds no transfer")
    return rows[:, 0], rows[:, 1]


def input_referred(variance, alpha, transfer):
    """Input noise: output noise over the gain from the residue input to the held outputs at the window's end."""
    gain = alpha * transfer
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
    for name in ("alpha", "gain", "window_ns"):
        if name not in found or not math.isfinite(found[name]):
            raise MeasureError(f"no value for {name} in {', '.join(map(str, paths))}")
    return found


def read_spectra(path):
    """Every output noise density of an ngspice noise1 plot, by name, with the frequency."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 11:
        raise MeasureError(f"{path} holds no spectrum")
    # Some generator names hold spaces ("thermal noise"), so a word that starts no vector joins the one before
    names = []
    for word in lines[0].split():
        if names and not word.startswith(("onoise", "inoise", "frequency")):
            names[-1] += " " + word
        else:
            names.append(word)
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable sample ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: garbled columns")
    spectra = {name: rows[:, index] for index, name in enumerate(names) if name.startswith("onoise")}
    if "onoise_spectrum" not in spectra:
        raise MeasureError(f"{path} has no onoise_spectrum")
    return rows[:, 0], spectra


def devices(spectra):
    """Per-device totals: a name that others extend by a suffix is a device, the others are its parts."""
    names = [name for name in spectra if name != "onoise_spectrum"]
    return {name[len("onoise_"):]: spectra[name] for name in names
            if any(other.startswith(name + "_") for other in names)}


def figures(folder, temperature, c1, co, cs):
    values = read_values(folder / "noise_values.txt")
    frequency, spectra = read_spectra(folder / "noise.dat")
    window = values["window_ns"] * 1e-9
    values["transfer"] = abs(step_response(*read_transfer(folder / "noise_transfer.dat"), window))
    variance = windowed(frequency, spectra["onoise_spectrum"], window)
    pair = input_referred(variance, values["alpha"], values["transfer"])
    reset = reset_noise(temperature, c1, co, values["gain"])

    # Rank the devices by their share of the windowed output noise
    shares = sorted(((windowed(frequency, density, window), name) for name, density in devices(spectra).items()), reverse=True)
    if not shares:
        raise MeasureError("the noise run lists no device contributions")
    for rank, (device_variance, name) in enumerate(shares[:CONTRIBUTORS], start=1):
        referred = input_referred(device_variance, values["alpha"], values["transfer"])
        print(f"contributor {rank}: {name}, {referred * 1e6:.1f} uV input-referred, {100 * device_variance / variance:.1f}% of the variance")
    return {
        "noise_uv": math.hypot(pair, reset) * 1e6,
        "pair_noise_uv": pair * 1e6,
        "reset_noise_uv": reset * 1e6,
        "ktc_uv": sample_noise(temperature, values["alpha"], cs) * 1e6,
        "windowed_gain": values["alpha"] * values["transfer"],
    }


if __name__ == "__main__":
    c1, co, cs = map(float, sys.argv[1:4])
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    exit_with("noise", lambda folder, vdd: figures(folder, kelvin, c1, co, cs))
