# cotresidueamp

cotresidueamp is the interstage residue amplifier of a 10-bit, 250 MS/s two-step
pipelined SAR ADC on IHP SG13G2. It samples the stage-1 residue on its own
capacitors and amplifies it by 16 into the stage-2 capacitor DAC. It is a
cascoded-integrator dynamic amplifier with common-mode detection: the input pair
discharges C1, then the outputs through a cascode pair, and the detect stops the
integration when the output common mode has fallen by a set amount. It draws no
static current. Every block is hand-written SPICE on the kit's devices.

```
 inp,inn ──► sampler ──gate_p,gate_n──► integrator ──outp,outn──┬──► stage2_dac (load)
 vcm ───────► ▲  ▲ vtop ◄── replica ──┘  ▲ cascode, tail          ├──► gain_trim ◄── trim[2:0]
              │  │                       │                        └──► cm_detect ──► ready
 clk ─► phase_generator ── sample, sample_early, amplify, output_reset_b, bias
```

## Results

This is the second cut with its core drawn. The integrator and cm_detect are
drawn by `layout/core.py`, DRC clean and matched in LVS, and every row below is
simulated with their extracted netlists (capacitance only) and the other
blocks on their schematics. The drawn detect's sense node carries about 27 fF
of wiring against about 100 fF of designed capacitance, so at typical the
detect trips only once the outputs have bottomed out, and at slow no
conversion completes. The figures come from one run of `.ci/run` on
a clean clone of commit 87bf4b2 with HOME unset (756 s on 8 cores, exit 0;
`signoff/residue_amp.toml` and `signoff/cm_detect.toml` end SIGNOFF OPEN and
`signoff/integrator.toml` SIGNOFF PASS); the schematic column repeats the
earlier CI run on bd43028, before the core was drawn. The attempts at the drawn core are in
`doc/design_notes.rst` (Drawn core).

| Row | Limit | Typical | Slow | Fast | Schematic, typical |
|---|---|---|---|---|---|
| Gain | 12 to 18 V/V | 3.80 | no value | 13.39 | 12.16 |
| Gain at 33 mV, share of small-signal gain | at least 97% | 92.3% | no value | 90.0% | 97.4% |
| Integration time (clock edge to ready) | at most 1.6 ns at slow | 1.92 ns | no value | 1.42 ns | 2.60 ns at slow |
| Memory, input-referred | at most 0.3 mV | 0.62 mV | no value | 0.34 mV | 1.51 mV |
| Noise, .noise estimate | at most 200 uV rms | 99.5 uV | | | 57.9 uV |
| Sample kT/C, estimate from Cs and alpha | reported | 112 uV | | | 118 uV |
| Energy per conversion | at most 2 pJ | 6.40 pJ | | | 5.12 pJ |
| Droop over 2 ns from `ready` | at most 1 mV at fast | | | 18.7 mV | 0.45 mV at fast |
| Offset sigma, 30 fixed-seed samples | at most 2.5 mV | 1.59 mV | | | 2.19 mV |
| Sampled sine, least and greatest gain | 12 to 18 V/V | 2.80 to 4.95 | | | 11.97 to 13.93 |
| Short sine to 33 mV, least and greatest gain | 12 to 18 V/V | 3.24 to 4.64 | no value | 10.69 to 16.05 | 12.19 to 13.98 |
| Start-up, first good conversion | at most 2 | 7 | no value | 6 | 2 |
| Idle current, clock stopped high | at most 1 uA | 0.04 uA | no value | 0.88 uA | 0.02 uA |
| Idle current, clock stopped low | at most 1 uA | 0.04 uA | no value | 0.84 uA | 0.02 uA |
| Gain after a 1 us clock stop | 12 to 18 V/V | 5.47 to 7.11 | no value | 11.55 | 13.22 to 13.51 |
| Trimmed gain error from 16 V/V (stretch) | at most 10% | 78.0% (code 000) | no value | 13.8% (code 001) | 26.3% (code 001) |
| Drawn integrator, bounding box | reported | 14,444 um2 | | | |
| Drawn cm_detect, bounding box | reported | 9,367 um2 | | | |

The energy splits into the integrator 3.17 pJ, the detect 2.35 pJ, the phase
generator 0.87 pJ and the cascode line 0.19 pJ (energy bench, same run). The
drawn blocks' own configurations give: `signoff/integrator.toml` SIGNOFF PASS
(held-output droop in a fixed 0.6 ns window 0.57 mV at typical, and its planted
layout fault caught by LVS), `signoff/cm_detect.toml` SIGNOFF OPEN (its block
bench stops 11 of 11 conversions at typical and fast and none at slow). The
model and its agreement are not built yet. Every conversion bench first runs 20
warm-up conversions in which the references settle from the operating point.

![integrator layout](doc/layout_integrator.png) ![cm_detect layout](doc/layout_cm_detect.png)

## Running it

The project needs `ngspice` and the kit under `$PDK_ROOT`, and the `signoff`
command, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

Run the main job, the 250 MS/s sampled sine at typical, which prints the gain of
each conversion:

    make setup main

Run the tests and the sign-off, as CI does:

    make setup check

`make BENCH CORNER=slow` runs one bench at one corner (benches: gain, offset,
noise, energy, droop, sine, sine_corners, startup, idle), `make block
BENCH=cm_detect CORNER=slow` runs a block bench of `benches/blocks/` at one of
the corners or crossings that `benches/blocks/run.py` lists, and `make budget`
builds the gm/ID tables and prints the error budget, a time-stepped estimate of
one conversion at each corner. Outside CI, `make compare` prints the budget
beside the gain and energy benches, `make crossings` runs every block bench at the crossings of
the ranges and `make range` sweeps the sampled sine at typical over input
common mode, source resistance and clock duty; their last results are in
`doc/design_notes.rst`. `make layout` draws the integrator and cm_detect into
`build/layout/` (never committed), and `make layout-plots` renders them into
`doc/layout_integrator.png` and `doc/layout_cm_detect.png`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One cell a file: `sampler`, `integrator`, `cm_detect`, `phase_generator`, `gain_trim`, `stage2_dac` (the load) and the top `residue_amp`, whose block connections are in `residue_amp_blocks.sp` |
| `benches/` | ngspice decks of the sign-off rows, the trim search (`trim.py`), the operating-range sweep, and block benches in `benches/blocks/` |
| `measure/` | Measurement scripts that the benches run on their waveforms |
| `sizing/` | gm/ID and delay tables from ngspice, and the error budget |
| `layout/` | The layout script of the integrator and cm_detect (`core.py`) and its plots (`plot.py`) |
| `signoff/` | The sign-off configurations (`residue_amp.toml`, and `integrator.toml` and `cm_detect.toml` for the drawn blocks), the locked limits and corners, and the pending list |
| `doc/` | Design review, design notes, layout plots |
| `tests/` | Tests of the measurement and budget code, and the planted circuit and layout faults in `tests/faults/` |

Python packages: numpy, pytest, klayout, gdstk and psutil (which the kit's
PCell library needs), installed by `make setup` into `build/venv`. The
specification also names scipy, which the project does not use yet.
