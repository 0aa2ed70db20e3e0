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
 vcm ───────► ▲  ▲ vcmi ◄── replica ──┘  ▲ cascode, tail, boost  ├──► gain_trim ◄── trim[2:0]
              │  │                       │                       └──► cm_detect ──► ready
 clk ─► phase_generator ── sample, sample_early, reset_b, amplify, bias, zero, boost
```

## Results

This is the first cut, on schematics with estimated wire loads. Every figure
below comes from the benches of `signoff run signoff/residue_amp.toml` in CI (the
same decks that `make BENCH CORNER=...` runs one at a time), on the schematic.
None comes from an extracted layout or from the model, which do not exist yet.
Rows that are not met are listed with their reasons in `signoff/pending`.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Gain | 12 to 18 V/V | 15.14 | no value, `ready` never rises | 12.00 |
| Gain at 33 mV, share of small-signal gain | at least 97% | 90.1% | no value | 95.8% |
| Integration time | at most 1.6 ns at slow | 1.98 ns | no value | 1.28 ns |
| Offset sigma, 30 fixed-seed samples | at most 2.5 mV | 1.67 mV | | |
| Noise, .noise estimate | at most 200 uV rms | 181 uV | | |
| Sample kT/C, estimate from Cs and alpha | reported | 118 uV | | |
| Energy per conversion | at most 2 pJ | 5.78 pJ | | |
| Droop over 2 ns from `ready` | at most 1 mV at fast | | | 6.26 mV |
| Sampled sine, least and greatest gain | 12 to 18 V/V | 14.25 to 15.95 | | |
| Short sine to 33 mV, least and greatest gain | 12 to 18 V/V | 13.76 to 15.81 | no value | 11.47 to 12.44 |
| Start-up, first good conversion | at most 2 | 1 | never (8.2 to 9.7 V/V) | never (11.8 to 11.9 V/V) |
| Idle current, clock stopped high | at most 1 uA | 0.019 uA | no value | 1.06 uA |
| Idle current, clock stopped low | at most 1 uA | 0.023 uA | no value | 1.11 uA |
| Gain after a 1 us clock stop | 12 to 18 V/V | 14.60 to 14.66 | no value | 11.29 to 11.77 |

The model's agreement, the trimmed gain, THD and the drawn areas are not
measured yet. One conversion of the whole circuit takes about 5 s of CPU time at
typical, and the whole CI run took under 4 minutes on 8 cores.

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
noise, energy, droop, sine, sine_corners, startup, idle), and `make budget`
builds the gm/ID tables and prints the error budget.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One cell a file: `sampler`, `integrator`, `cm_detect`, `phase_generator`, `gain_trim`, `stage2_dac` (the load) and the top `residue_amp` |
| `benches/` | ngspice decks of the sign-off rows, and block benches in `benches/blocks/` |
| `measure/` | Measurement scripts that the benches run on their waveforms |
| `sizing/` | gm/ID and delay tables from ngspice, and the error budget |
| `signoff/` | The sign-off configuration, the locked limits and corners, and the pending list |
| `doc/` | Design review, design notes |
| `tests/` | Tests of the measurement and budget code |

Python packages: numpy and pytest, installed by `make setup` into `build/venv`.
The specification also names scipy, gdstk and klayout, which the first cut does
not use yet.
