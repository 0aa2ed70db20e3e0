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
              │  │                       │  ▲                     └──► cm_detect ──► ready
 clk ─► phase_generator ── sample, sample_early, amplify, output_reset_b, bias, step_b
                      ▲ tail (ends the output reset)
```

The detect's threshold is a capacitor ratio: two coupling units from each
output's far plate and one step unit make the stop come when the outputs'
common mode has fallen by VDD/4 from the level that the sense node holds when
the detect is armed. The detect's first stage is meant to set that level in
every cycle, but it does not: the level drifts over hundreds of conversions,
and the gain moves with it. Every gain figure below therefore holds only for
the conversions that its bench reads. The output reset starts at the clock
edge and ends on the tail's rising edge.

## Results

This is the third cut with its core drawn again. The integrator and cm_detect
are drawn by `layout/core.py`, DRC clean and matched in LVS, and the figures
below simulate them from their layouts (capacitance only) with the
other blocks on their schematics. Most binding rows are not met: the detect's
stop chain takes 0.24 to 0.36 ns on the schematic against the 96 ps that the
headroom window leaves, and the drawn detect, whose logic nets carry 20 to
60 fF of wiring, stops late or not at all, so the extracted gain is 5 to
7 V/V. The figures come from the run of `.ci/run` named below. The gain
figures come from a start at the DC operating point, and each bench reads
only the conversions that follow its two warm-up conversions (6 in the gain
bench, 22 in the sampled sine), so a user who runs the part longer sees a
different gain. Every open item is in `signoff/pending`, and each attempt is in
`doc/design_notes.rst`.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Gain | 12 to 18 V/V | 5.05 | no value | 7.04 |
| Gain at 33 mV, share of small-signal gain | at least 97% | 44.0% | no value | 67.2% |
| Integration time (clock edge to ready) | at most 1.6 ns at slow | 1.68 ns | no value | 2.07 ns |
| Memory, input-referred | at most 0.3 mV | 0.017 mV | no value | 0.27 mV |
| Reference against the replica twin | 5 mV | 29 mV | no value | 17 mV |
| Noise, .noise estimate, at the gain of the noise bench's first conversion with an input, which falls as the part runs | at most 200 uV rms | 100 uV | | |
| Sample kT/C, estimate | reported | 130 uV | | |
| Energy per conversion | at most 2 pJ | 8.43 pJ | | |
| Droop over 2 ns from `ready` | at most 1 mV at fast | | | 24.5 mV |
| Offset sigma, 30 fixed-seed samples | at most 2.5 mV | 2.75 mV | | |
| Sampled sine, least and greatest gain | 12 to 18 V/V | 1.50 to 5.82 | | |
| Short sine to 33 mV, least and greatest gain | 12 to 18 V/V | 1.66 to 6.34 | no value | 0.53 to 10.3 |
| Start-up, first good conversion after a supply ramp | at most 2 | fails: no conversion stops | fails: the first settled conversion comes long after the second | fails: the first settled conversion comes long after the second |
| Idle current, clock stopped high | at most 1 uA | 0.04 uA | no value | 1.79 uA |
| Idle current, clock stopped low | at most 1 uA | 0.65 uA | no value | 3.13 uA |
| Gain trim, code steps from 000 to 111 that do not rise | none | none | none | none |
| Gain trim, worst bit weight against 1 : 2 : 4 | within 25% | 0.002% | 0.08% | 0.002% |
| Drawn integrator, bounding box | reported | 16,529 um2 | | |
| Drawn cm_detect, bounding box | reported | 20,027 um2 | | |

The energy splits into the detect 5.32 pJ, the integrator 1.98 pJ, the phase
generator 1.14 pJ and the cascode line 0.10 pJ (energy bench, same run). The
drawn blocks' own configurations give: `signoff/integrator.toml`, hold droop
1.62 to 3.21 mV against 1 mV, its planted layout fault caught by LVS;
`signoff/cm_detect.toml`, final drop 1.20 V at typical and 1.21 V at fast
against 0.30 to 0.45 V, no value at slow. The real-number model, the THD row
and the datasheet are not built yet.

The figures come from one run of `.ci/run` on a clean clone of commit c3ebec7
with HOME unset (795 s on 8 cores, exit 0, 38 tests passed). All three
configurations end SIGNOFF OPEN. In that run the integrator and cm_detect were
simulated from their extracted layouts and the sampler, phase generator, gain
trim and stage-2 DAC from their netlists, which the sign-off's notes list; its
own table marks these rows "on the schematic".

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
noise, energy, droop, sine, sine_corners, startup, idle, trim_weights), `make block
BENCH=cm_detect CORNER=slow` runs a block bench of `benches/blocks/` at one of
the corners or crossings that `benches/blocks/run.py` lists, and `make budget`
builds the gm/ID tables and prints the error budget, a time-stepped estimate of
one conversion at each corner. Outside CI, `make compare` prints the budget
beside the gain and energy benches, `make crossings` runs every block bench
and the whole circuit's gain and sine benches at the crossings of the ranges,
`make wiring` runs the detect's block bench with the sense node's wiring at
none, 28 fF and 56 fF, and `make range` sweeps the sampled sine at typical
over input common mode, source resistance and clock duty; their last results
are in `doc/design_notes.rst`. `make main` and the bench targets build the
layout first. `make layout` draws the integrator and cm_detect into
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
