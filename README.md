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

This is the second cut, on schematics with estimated wire loads. It meets the
gain and large-signal rows at the typical and fast corners. At the slow corner
(ss, 1.08 V, -40 C) conversions complete but end about 0.5 ns after the clock
falls, so most rows miss there. The figures below come from one run of
`.ci/run` on a clean clone of commit bd43028 (`signoff run
signoff/residue_amp.toml`, 312 s on 8 cores, ending SIGNOFF OPEN). A second run
on the commit that changed only comments and documents after it gave the same
figures. Every figure is from the schematic; none comes from an extracted
layout or from the model, which do not exist yet. Rows that are not met are
listed with their reasons in `signoff/pending`, and the attempts at them are in
`doc/design_notes.rst`.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Gain | 12 to 18 V/V | 12.16 | 5.12 | 12.64 |
| Gain at 33 mV, share of small-signal gain | at least 97% | 97.4% | 85.7% | 99.3% |
| Integration time (clock edge to ready) | at most 1.6 ns at slow | | 2.60 ns | |
| Memory, input-referred | at most 0.3 mV | 1.51 mV | 2.14 mV | 0.55 mV |
| Noise, .noise estimate | at most 200 uV rms | 57.9 uV | | |
| Sample kT/C, estimate from Cs and alpha | reported | 118 uV | | |
| Energy per conversion | at most 2 pJ | 5.12 pJ | | |
| Droop over 2 ns from `ready` | at most 1 mV at fast | | | 0.45 mV |
| Offset sigma, 30 fixed-seed samples | at most 2.5 mV | 2.19 mV | | |
| Sampled sine, least and greatest gain | 12 to 18 V/V | 11.97 to 13.93 | | |
| Short sine to 33 mV, least and greatest gain | 12 to 18 V/V | 12.19 to 13.98 | 4.76 to 6.15 | 12.29 to 13.13 |
| Start-up, first good conversion | at most 2 | 2 | no value | 1 |
| Idle current, clock stopped high | at most 1 uA | 0.02 uA | no value | 0.73 uA |
| Idle current, clock stopped low | at most 1 uA | 0.02 uA | no value | 0.74 uA |
| Gain after a 1 us clock stop | 12 to 18 V/V | 13.22 to 13.51 | no value | 12.51 to 12.54 |
| Trimmed gain error from 16 V/V (stretch) | at most 10% | 26.3% (code 001) | 67.2% (code 000) | 14.6% (code 000) |

The energy splits into the integrator 2.64 pJ, the detect 1.61 pJ, the phase
generator 0.88 pJ and the cascode line 0.16 pJ (energy bench, same run). The
trim cannot reach 16 V/V: less trim capacitance lowers the gain at this design
point (`doc/design_notes.rst`, Trim search). The model's agreement, THD and the
drawn areas are not built yet. Every conversion bench first runs 20 warm-up
conversions in which the references settle from the operating point.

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
`doc/design_notes.rst`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One cell a file: `sampler`, `integrator`, `cm_detect`, `phase_generator`, `gain_trim`, `stage2_dac` (the load) and the top `residue_amp`, whose block connections are in `residue_amp_blocks.sp` |
| `benches/` | ngspice decks of the sign-off rows, the trim search (`trim.py`), the operating-range sweep, and block benches in `benches/blocks/` |
| `measure/` | Measurement scripts that the benches run on their waveforms |
| `sizing/` | gm/ID and delay tables from ngspice, and the error budget |
| `signoff/` | The sign-off configuration, the locked limits and corners, and the pending list |
| `doc/` | Design review, design notes |
| `tests/` | Tests of the measurement and budget code, and the planted circuit fault in `tests/faults/` |

Python packages: numpy and pytest, installed by `make setup` into `build/venv`.
The specification also names scipy, gdstk and klayout, which the second cut does
not use yet.
