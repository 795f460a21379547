# drsar

drsar is a 12-bit redundant SAR ADC with digital calibration for the SKY130 process at 1.8 V, generated from
Python (numpy, scipy, gdstk, jinja2, spicelib, pytest) and signed off in ngspice 45, Magic 8.3, KLayout and
netgen. The product's requirements are "drsar requirements"; the one specification is `spec/drsar.toml`.

Built so far: comparator 4 (`comp4`), the StrongARM comparator that resolves bits 8-13, from its netlist and
layout to sign-off after extraction. The rest of the converter is not built yet: it is on the unmet list
(`drsar unmet`, below).

## Status

comp4 meets its four limits at tt, ss and ff, on the schematic and on the C-only extracted netlist; it is clean
in Magic and KLayout DRC, matches in LVS with pins and sizes, and its guard-ring check passes. Worst corners, from
`make` (`drsar bench comp4 --mc 30 --seed 11` with and without `--extracted`, then `drsar signoff comp4`) at commit
3c36a6019087, all extracted: energy 135.4 fJ at ff (limit <= 140 fJ), decision time 0.946 ns at ss (<= 1.0 ns),
reset time 0.151 ns at ss (<= 0.3 ns), offset sigma 25.6 mV at ss (<= 46.1 mV, 30 samples, seed 11). The
margins on energy and decision time are small (3 % and 5 %). Every figure with its corner, view and Monte Carlo
statistics is in the datasheet docs/comp4.md. Everything else of the converter is on the unmet list.

## Set-up on a fresh machine

```
make        # the main job: signs off every built cell (now comp4) and prints the unmet list
make test   # runs `make` first, then the tests (pytest)
```

Both create the virtual environment `.venv` (`make venv`: `python3 -m venv`, then `pip install -e '.[test]'`)
the first time. `PDK_ROOT` must point at the folder that holds `sky130A`. `.ci/run` is what CI runs: it checks
the tools, runs `make test` and prints the unmet list.

## Tools it needs

- python3 >= 3.11 with venv (numpy, scipy, gdstk, jinja2, spicelib and pytest come from PyPI into `.venv`; every
  package named in the drsar requirements is served there, none is replaced)
- ngspice 45, Magic 8.3, netgen, KLayout (0.30 was used), on PATH
- `PDK_ROOT` with `sky130A` (its combined ngspice library, Magic tech file, netgen set-up and KLayout DRC deck)

These EDA tools are not installed by drsar: on the machine kind this project runs on they are installed already,
and Debian does not ship them at these versions. A missing tool is an error that names the tool, never a pass.

## Commands

| command | what it does |
|---|---|
| `drsar netlist [--cell comp4] [--corner tt\|ss\|ff]` | writes the cell's subcircuit (the LVS reference and the simulation DUT) and its benches from jinja2 templates against the kit's combined ngspice library, into `build/<cell>/netlist/` |
| `drsar gds comp4` | writes the cell's layout with gdstk to `build/comp4/comp4.gds` (never committed) |
| `drsar drc comp4` | Magic `drc(full)` and the kit's KLayout deck (feol, beol, offgrid); both counts must be zero (`build/comp4/drc/drc.json`) |
| `drsar lvs comp4` | Magic extraction and netgen with the kit's set-up (match, no property errors, pins), plus the port-order comparison (`build/comp4/lvs/lvs.json`) |
| `drsar guardring comp4` | the layout check that finds a closed tap ring around the cell's devices (`build/comp4/guardring/guardring.json`) |
| `drsar pex comp4` | Magic extraction with coupling capacitance, the netlist the extracted benches run (`build/comp4/pex/`); also an RC extraction whose per-net capacitance is compared with the C-only one (a report: no bench runs on it yet) |
| `drsar bench comp4 [--mc N] [--seed S] [--extracted]` | the cell's benches at the specification's corners on the schematic or the extracted netlist, with an optional mismatch Monte Carlo (`build/comp4/bench/<view>.json`) |
| `drsar signoff comp4` | judges every figure against the specification and writes `build/comp4/signoff.json` and the datasheet `docs/comp4.md` |
| `drsar unmet [--check]` | prints the one list of unmet rows; `--check` fails when the list is not true against the sign-off reports |
| `drsar plan`, `drsar fft`, `drsar views` | not built yet: each says so and exits non-zero (on the unmet list) |

Make targets: `make netlist gds drc lvs guardring pex bench signoff unmet`, `make mc` (the Monte Carlo with the
specification's larger sample count), `make clean`. A user error (an unknown cell or corner, a malformed
specification) prints one line and exits 2.

## How results are judged

`drsar signoff <cell>` reads the files above and judges every limit of `[cells.<cell>.limits]` that has a number
at every corner of `[signoff].corners` (tt 27 C 1.8 V, ss 85 C 1.62 V, ff -40 C 1.98 V) in every view of
`[signoff].views` (schematic and extracted). A "max" limit passes when the figure is at most the limit, a "min"
limit when it is at least the limit. It records each figure at each corner with its margin, the worst corner
per figure (the greatest value for a max limit, the least for a min limit), and one verdict per term:
schematic figures, extracted figures, Magic DRC, KLayout DRC, LVS, port order, guard ring. A missing file, a
missing key, a value that is not a number or is NaN fails its term; it is never a pass or a zero.

It exits 1 when DRC, LVS, the port order or the guard ring fail (these are never on the unmet list), or when a
figure misses and is not on the unmet list; it exits 2 when an input could not be read. No limit is ever
revised: a figure that misses goes on the unmet list with its best value.

## The unmet list

`spec/unmet.toml` is the one list of unmet rows; `drsar unmet` prints it (CI prints it at the end). It holds
every binding row not yet met, every stretch row (measured and printed; stretch rows gate nothing), every
command, cell, proof and fault of the drsar requirements not built yet, and every cell figure that misses its
limit, each with its reason and best figure. `drsar unmet --check` (part of `make`) fails when a judged figure
misses and is not listed, or when a listed figure now passes.

## Layout of the repository

- `spec/drsar.toml` the specification; `spec/unmet.toml` the unmet list
- `src/drsar/` the package: `cells/` (device tables), `templates/` (jinja2), `layout/`, `flow/` (DRC, LVS,
  guard ring, extraction), `bench/`, `signoff.py`, `unmet.py`, `cli.py`
- `docs/<cell>.md` datasheets written by `drsar signoff`
- `tests/` pytest; `tests/cases/` test inputs the project writes itself (synthetic result sets, planted-fault
  patches); `tests/fixtures/` files taken from elsewhere
- `build/` everything generated (git-ignored: GDS, extraction, waveforms, reports)
