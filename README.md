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

This is the second cut, on schematics with estimated wire loads. It works at
the typical and fast corners and does not yet complete a conversion at the slow
corner (ss, 1.08 V, -40 C), where the common-mode detect's auto-zero switch does
not settle. The figures below come from the CI run of `signoff run
signoff/residue_amp.toml` on the schematic (516 s on 8 cores, ending SIGNOFF
OPEN). The only later change adds comments to the detect's netlist. None comes from an extracted layout or from the
model, which do not exist yet. Rows that are not met are listed with their
reasons in `signoff/pending`, and the attempts at them are in
`doc/design_notes.rst`.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Gain | 12 to 18 V/V | 15.84 | no value | 13.72 |
| Gain at 33 mV, share of small-signal gain | at least 97% | 90.6% | no value | 98.9% |
| Integration time (clock edge to ready) | at most 1.6 ns at slow | 1.48 ns | no value | 1.22 ns |
| Memory, input-referred | at most 0.3 mV | 1.63 mV | no value | 0.49 mV |
| Noise, .noise estimate | at most 200 uV rms | 57.9 uV | | |
| Sample kT/C, estimate from Cs and alpha | reported | 118 uV | | |
| Energy per conversion | at most 2 pJ | 5.10 pJ | | |
| Droop over 2 ns from `ready` | at most 1 mV at fast | 2.69 mV | | 0.53 mV |
| Offset sigma, 30 fixed-seed samples | at most 2.5 mV | 2.22 mV | | |
| Sampled sine, least and greatest gain | 12 to 18 V/V | 14.99 to 17.50 | | |
| Short sine to 33 mV, least and greatest gain | 12 to 18 V/V | 14.59 to 17.03 | no value | 13.36 to 14.19 |
| Start-up, first good conversion | at most 2 | 1 | no value | 1 |
| Idle current, clock stopped high | at most 1 uA | 0.02 uA | no value | 0.75 uA |
| Idle current, clock stopped low | at most 1 uA | 0.02 uA | no value | 0.75 uA |
| Gain after a 1 us clock stop | 12 to 18 V/V | 15.77 to 15.93 | no value | 13.83 to 13.84 |

The trimmed gain, the model's agreement, THD and the drawn areas are not built
yet. One conversion of the whole circuit takes about 3.5 s of CPU time at
typical, and every conversion bench first runs 20 warm-up conversions in which
the references settle from the operating point.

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
builds the gm/ID tables and prints the error budget (still that of the first
cut).

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One cell a file: `sampler`, `integrator`, `cm_detect`, `phase_generator`, `gain_trim`, `stage2_dac` (the load) and the top `residue_amp`, whose block connections are in `residue_amp_blocks.sp` |
| `benches/` | ngspice decks of the sign-off rows, and block benches in `benches/blocks/` |
| `measure/` | Measurement scripts that the benches run on their waveforms |
| `sizing/` | gm/ID and delay tables from ngspice, and the error budget |
| `signoff/` | The sign-off configuration, the locked limits and corners, and the pending list |
| `doc/` | Design review, design notes |
| `tests/` | Tests of the measurement and budget code |

Python packages: numpy and pytest, installed by `make setup` into `build/venv`.
The specification also names scipy, gdstk and klayout, which the second cut does
not use yet.
