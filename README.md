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

This is the first cut, on schematics with estimated wire loads. Figures come
from `signoff sim signoff/residue_amp.toml BENCH --corner CORNER`, which is what
`make BENCH CORNER=...` runs; none is from an extracted layout or from the model,
which do not exist yet. Rows that are not met are listed with their reasons in
`signoff/pending`.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Gain | 12 to 18 V/V | 15.14 | no value: `ready` never rises | 12.00 | gain bench, schematic |
| Gain at 33 mV | at least 97% | 90.1% | no value | 95.9% | gain bench, schematic |
| Integration time | at most 1.6 ns at slow | 1.98 ns | no value | 1.26 ns | gain bench, schematic |
| Noise, .noise estimate | at most 200 uV rms | 181 uV | | | noise bench, schematic |
| Sample kT/C, .noise-bench estimate | reported | 118 uV | | | noise bench, schematic |
| Energy | at most 2 pJ | 5.77 pJ | | | energy bench, schematic |
| Droop over 2 ns | at most 1 mV at fast | | | 6.26 mV | droop bench, schematic |
| Sampled sine, least gain | at least 12 V/V | 14.24 | | | sine bench, schematic |
| Sampled sine, greatest gain | at most 18 V/V | 15.94 | | | sine bench, schematic |
| Short sine, least gain | at least 12 V/V | | no value | 11.46 | sine_corners bench, schematic |
| Start-up | at most 2 conversions | 1 | 7 (never in range) | | startup bench, schematic |
| Idle current, clock stopped high | at most 1 uA | 0.017 uA | | 1.06 uA | idle bench, schematic |
| Idle current, clock stopped low | at most 1 uA | 0.020 uA | | 1.10 uA | idle bench, schematic |

Offset, the model's agreement, the trimmed gain, THD and the drawn areas are not
measured yet; the offset row runs in CI with 30 fixed-seed samples.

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
