# Post-script frame

import os
import sys
from pathlib import Path

from .waveform import MeasureError, read

# Vectors that every conversion bench writes
CONVERSION = ["inp", "inn", "outp", "outn", "ready", "clk", "xdut.sample_early"]


def conversion_wave(path):
    wave = read(path, CONVERSION)
    wave["early"] = wave.pop("xdut.sample_early")
    return wave


def run(name, figures):
    """Print the figures of one bench run, or an error line and a non-zero exit."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = figures(folder, vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {name} bench: {error}")
        return 1
    for key, values in result.items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{key} = {value:.6g}")
    return 0


def exit_with(name, figures):
    sys.exit(run(name, figures))
