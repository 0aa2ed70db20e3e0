#!/usr/bin/env python3
# Operating-range sweep of the sampled sine at typical

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/blocks"))

from measure.bench import conversion_wave  # noqa: E402
from measure.conversions import conversions  # noqa: E402
from measure.ngspice import simulate  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from run import absolute_includes, header  # noqa: E402

GAIN_MIN, GAIN_MAX = 12.0, 18.0
COUNT, WARMUP = 40, 20
WORKERS = 4
POINTS = ([("input_shift", value) for value in (-0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15)]
          + [("source_ohm", value) for value in (50, 200, 400, 1000)]
          + [("duty", value) for value in (0.4, 0.45, 0.55, 0.6)])


def point(name, value):
    """Gain range of the sampled sine at one point of the sweep."""
    folder = ROOT / "build/range" / f"{name}_{value:g}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = ROOT / "benches/range.sp"
    title, _, body = deck.read_text().partition("\n")
    body = absolute_includes(body, deck.parent) + f".param {name}={value}\n"
    (folder / "run.sp").write_text(f"{title}\n{header('typical')}{body}")
    try:
        simulate(folder, "run.sp", minutes=30)
        found = conversions(conversion_wave(folder / "sine.dat"), 1.2, COUNT - WARMUP, skip=WARMUP)
    except MeasureError as error:
        return name, value, None, None, str(error)
    gains = [conversion.gain for conversion in found]
    return name, value, min(gains), max(gains), ""


def main():
    # Sweep one quantity at a time about the nominal point
    print(f"range: {len(POINTS)} points at typical, {WORKERS} at a time", flush=True)
    lines = []
    with ThreadPoolExecutor(WORKERS) as pool:
        for name, value, low, high, error in pool.map(lambda job: point(*job), POINTS):
            if error:
                line = f"{name} = {value:g}: no result ({error})"
            else:
                inside = "in the gain row" if GAIN_MIN <= low and high <= GAIN_MAX else "OUT of the gain row"
                line = f"{name} = {value:g}: gain {low:.2f} to {high:.2f} V/V, {inside}"
            print(line, flush=True)
            lines.append(line)
    path = ROOT / "build/range/range.txt"
    path.write_text("\n".join(lines) + "\n")
    print(f"range: results in {path}")


if __name__ == "__main__":
    main()
