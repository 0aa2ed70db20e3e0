# Trim search bench

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.conversions import conversions  # noqa: E402
from measure.ngspice import simulate  # noqa: E402
from measure.waveform import MeasureError, read  # noqa: E402

TARGET = 16.0
WARMUP = 20
SMALL = 4e-3
VECTORS = ["inp", "inn", "outp", "outn", "ready", "clk", "xdut.sample_early"]

DECK = """trim run, code {code}
.include {header}
.include {netlist}
.subckt residue_amp inp inn vcm clk trim0 trim1 trim2 outp outn ready vdd vss
.include {root}/spice/residue_amp_blocks.sp
.ends residue_amp
.include {root}/benches/drivers.sp

xdut inp inn vcm clk trim0 trim1 trim2 outp outn ready vdd 0 residue_amp

* supply, clock and the code under test
vsupply vdd 0 {{vdd}}
vclock clock_source 0 pulse(0 {{vdd}} 2n 50p 50p 1.95n 4n)
vcode2 trim2_source 0 {bit2}
vcode1 trim1_source 0 {bit1}
vcode0 trim0_source 0 {bit0}
bcode2 trim2 0 v=v(trim2_source)*v(vdd)
bcode1 trim1 0 v=v(trim1_source)*v(vdd)
bcode0 trim0 0 v=v(trim0_source)*v(vdd)

* zero input through the warm-up, then +small and -small
vinput input 0 pwl(0 0 {begin}n 0 {begin_edge}n {small} {next}n {small} {next_edge}n {minus_small})
binp inp_source 0 v=v(vcm)+v(input)/2
binn inn_source 0 v=v(vcm)-v(input)/2

.control
set wr_singlescale
set wr_vecnames
save {saved}
tran 10p {stop}n 0 10p
wrdata {data} {saved}
.endc
.end
"""


def header_at(text, vdd, temp):
    """The corner's header with its supply and temperature replaced."""
    lines = []
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".temp"):
            line = f".temp {temp}"
        elif word.startswith(".param vdd"):
            line = f".param vdd={vdd}"
        lines.append(line)
    if f".temp {temp}" not in lines or f".param vdd={vdd}" not in lines:
        raise MeasureError("the header has no .temp or no .param vdd line to replace")
    return "\n".join(lines) + "\n"


def gain(folder, header, netlist, code, vdd, label):
    """Mean small-signal gain of +small and -small after the warm-up, at one code."""
    begin = WARMUP * 4 + 0.5
    data = f"trim_{label}_{code}.dat"
    saved = " ".join(f"v({name})" for name in VECTORS)
    deck = DECK.format(code=code, header=header, netlist=netlist, root=ROOT, bit2=code >> 2 & 1,
                       bit1=code >> 1 & 1, bit0=code & 1, begin=begin, begin_edge=begin + 0.1, small=SMALL,
                       next=begin + 4, next_edge=begin + 4.1, minus_small=-SMALL, stop=(WARMUP + 2) * 4 + 2.5,
                       saved=saved, data=data)
    name = f"trim_{label}_{code}.sp"
    (folder / name).write_text(deck)
    simulate(folder, name)
    wave = read(folder / data, VECTORS)
    wave["early"] = wave.pop("xdut.sample_early")
    found = conversions(wave, vdd, 2, skip=WARMUP)
    return sum(conversion.gain for conversion in found) / len(found)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    # Choose the code at the corner's process, 1.2 V and 27 C, one bit at a time from the top
    search = folder / "header_search.spice"
    search.write_text(header_at(text, 1.2, 27))
    gains = {}

    def measured(trial):
        if trial not in gains:
            gains[trial] = gain(folder, search, netlist, trial, 1.2, "search")
            print(f"trim {corner}: code {trial:03b} gives {gains[trial]:.3f} V/V at 1.2 V, 27 C", flush=True)
        return gains[trial]

    code = 0
    for bit in (2, 1, 0):
        # more trim capacitance, less gain
        if measured(code | 1 << bit) > TARGET:
            code |= 1 << bit
    # Take the nearer of the two codes around the target
    if code < 7 and abs(measured(code + 1) - TARGET) < abs(measured(code) - TARGET):
        code += 1

    # Hold the code at the corner's own supply and temperature
    held = gain(folder, os.environ["SIGNOFF_HEADER"], netlist, code, vdd, "held")
    print(f"trim {corner}: code {code:03b} holds {held:.3f} V/V at {vdd} V, {temp:g} C", flush=True)
    print(f"code = {code}")
    print(f"held_gain = {held:.6g}")
    print(f"gain_error_pct = {abs(held - TARGET) / TARGET * 100:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"error: trim bench: {error}")
