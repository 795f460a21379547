# drsar

drsar is a 12-bit redundant SAR ADC with digital calibration for the SKY130 process at 1.8 V, generated from
Python (numpy, scipy, gdstk, jinja2, spicelib, pytest) and signed off in ngspice 45, Magic 8.3, KLayout and
netgen. The product's requirements are "drsar requirements"; the one specification is `spec/drsar.toml`.

Built so far: comparator 4 (`comp4`), the StrongARM comparator that resolves bits 8-13, from its netlist and
layout to sign-off after extraction; and the system model: `drsar plan` (the split DAC's weights, redundancy and
kT/C floor), `drsar fft` (a behavioural offset-double-conversion converter with LMS calibration over Monte Carlo
draws), `drsar weights` and `drsar energy-check` (the plan's weights and the DAC's switching energy against
ngspice), and `drsar budget` (the block limits that the binding rows give every other block, `[budgets]` in the
specification). The rest of the converter is not built yet: it is on the unmet list (`drsar unmet`, below).

## Status

comp4 is clean in Magic and KLayout DRC, matches in LVS with pins, sizes and port order, passes its guard-ring
check (closed, contacted on every side, on VSS), and its extracted netlist matches the reference in netgen with a
plausible parasitic capacitance on every net; every report is read again and chained to the GDS by sha256. Its
reset is the latch's real reset (READY, the outputs and every regeneration node back, READY last), and it makes no
wrong decision in the back-to-back run with CLK low for just the 0.3 ns reset share. Worst corners, from the
clean-clone CI run (`make`: `drsar bench comp4 --mc 30 --seed 11` with and without `--extracted`, `drsar
crosscheck comp4` both views, `drsar signoff comp4`) at commit 7115bb3: extracted energy 173.9 fJ at ff and
145.1 fJ at tt, past the 140 fJ limit (on the unmet list; the schematic's worst is 129.7 fJ at ff); extracted
decision time 0.942 ns at ss (<= 1.0 ns), reset time 0.286 ns at ss (<= 0.3 ns), offset sigma 17.4 mV at ss
(<= 46.1 mV, 30 samples, seed 11). The margins on decision and reset time are small (6 % and 5 %). All 30 judged
figures (5 figures x 3 corners x 2 views) agree with the independent bench within their tolerances. comp4's noise
(limit 2.6 mV, derived by the system model) has no bench yet: a listed miss. Three rounds of attempts at the
extracted energy, with their figures, are in the docstring of `src/drsar/cells/comp4.py`. Every figure with its
corner, view and Monte Carlo statistics is in the datasheet docs/comp4.md.

The system model (docs/system.md, with its plots): with every block at its derived limit, the behavioural
converter meets the binding ENOB and SFDR rows over 30 kit-mismatch draws at tt, ss and ff (least ENOB 10.61 bit
at ss, least SFDR 77.6 dB; `drsar fft --mc 30 --seed 11` from `make` at commit e5c226254016). These are
behavioural figures, not extracted: the rows stay on the unmet list until the extracted converter meets them.
The planned DAC has no redundancy gap; its weights match an ngspice charge-redistribution run to 2.4e-6 (limit
1e-4, `drsar weights`), and its switching charge from V_REF an ngspice run of the same events to 8.6e-6 (limit
1e-3, `drsar energy-check`), both in the same `make`.
Everything else of the converter is on the unmet list.

## Set-up on a fresh machine

```
make        # the main job: signs off every built cell (now comp4), runs the system model, prints the unmet list
make test   # runs `make` first, then the tests (pytest)
```

Both create the virtual environment `.venv` (`make venv`: `python3 -m venv`, then `pip install -e '.[test]'`)
the first time. `PDK_ROOT` must point at the folder that holds `sky130A`. `.ci/run` is what CI runs: it checks
the tools, runs `make test` and prints the unmet list.

## Tools it needs

- python3 >= 3.11 with venv (numpy, scipy, gdstk, jinja2, spicelib and pytest come from PyPI into `.venv`; every
  package named in the drsar requirements is served there, none is replaced; matplotlib, for the plots, too)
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
| `drsar guardring comp4` | the layout check: one closed p-tap ring around every device diffusion, contacted on each of its four sides (cuts at most 1.0 um apart) and tied to VSS (`build/comp4/guardring/guardring.json`) |
| `drsar pex comp4` | Magic extraction with coupling capacitance, the netlist the extracted benches run (`build/comp4/pex/`); the extracted netlist must match the reference in netgen (capacitors ignored on its side only), hold on every routed net a capacitance within a factor 1.1 of a second, separate Magic extraction (and never zero), and have every nfet body on VSS; also an RC extraction whose per-net capacitance is compared with the C-only one (a report: no bench runs on it yet) |
| `drsar bench comp4 [--mc N] [--seed S] [--extracted]` | the cell's benches at the specification's corners on the schematic or the extracted netlist: energy, decision time, the latch's reset time (READY, the outputs and every regeneration node of `[cells.comp4.reset]`), the back-to-back run of `[cells.comp4.back_to_back]` (CLK low for just the reset limit), and with `--mc` the mismatch Monte Carlo of the offset; the result records the hash of everything it was made from (`build/comp4/bench/<view>.json`) |
| `drsar crosscheck comp4 [--extracted]` | the independent bench: every judged figure at every corner measured again by a second bench that shares no measurement code with the first (its own clock arithmetic from the specification, spicelib's raw-file reader, its own worst-value picking, a slow-ramp offset on the same Monte Carlo seeds) and compared within tolerances derived in `drsar/bench/crosscheck.py` (`build/comp4/bench/crosscheck_<view>.json`) |
| `drsar signoff comp4` | judges every figure against the specification and writes `build/comp4/signoff.json` and the datasheet `docs/comp4.md` |
| `drsar unmet [--check]` | prints the one list of unmet rows; `--check` fails when the list is not true against the sign-off reports |
| `drsar plan [spec/drsar.toml]` | recomputes the split DAC from `[dac]`: per step its bit, comparator, capacitor, weight (top-plate and input-referred, in smallest steps and 12-bit LSB), radix and redundancy margin; the 16-step perturbation, full scale, LSB, input gain and kT/C floor; exits 1 naming every redundancy gap, 2 on a malformed specification (`build/system/plan.json`) |
| `drsar weights` | the plan's weights and input gain against an ngspice charge-redistribution run of the planned array, one capacitor stepped at a time, within the specification's 1e-4 (`build/system/weights.json`) |
| `drsar energy-check` | the model's DAC switching energy per sample against an ngspice run of the same switch events (`build/system/energy_check.json`) |
| `drsar fft [--mc N] [--seed S] [-j J]` | the behavioural converter over N mismatch draws (kit and 5 % stress) at every corner, noise off and on: ENOB, SNDR, SFDR, THD before and after calibration, with frozen weights and ODC off, and with the draws' true weights; the binding rows' model figures; the checks against a sine fit and against the noise powers; `build/system/fft.json`, plots, docs/system.md. `--extracted` waits for the DAC layout |
| `drsar budget [--no-offsets]` | derives the block limits (comparator noise and energy, the power and timing split, the offset difference per comparator boundary) and fails when `[budgets]` no longer follow from the model |
| `drsar views` | not built yet: says so and exits non-zero (on the unmet list) |

Make targets: `make netlist gds drc lvs guardring pex bench crosscheck signoff unmet`, `make system` (`plan weights
energy-check fft`), `make mc` (the Monte Carlos with the specification's larger sample counts, comp4's and the
model's), `make bench-model` (a benchmark, not a test: conversions and LMS updates per second on one core and the
wall time of `drsar fft --mc 200`), `make clean`. A user error (an unknown cell or corner, a malformed
specification) prints one line and exits 2.

## How results are judged

`drsar signoff <cell>` reads the files above and judges every limit of `[cells.<cell>.limits]` that has a number
at every corner of `[signoff].corners` (tt 27 C 1.8 V, ss 85 C 1.62 V, ff -40 C 1.98 V) in every view of
`[signoff].views` (schematic and extracted). A "max" limit passes when the figure is at most the limit, a "min"
limit when it is at least the limit. It records each figure at each corner with its margin, the worst corner
per figure (the greatest value for a max limit, the least for a min limit), and one verdict per term:
schematic figures, extracted figures, independent comparison, Magic DRC, KLayout DRC, LVS, port order, guard
ring, extraction, report chain. A missing file, a missing key, a value that is not a number or is NaN fails its
term; it is never a pass or a zero. Besides its limit, a figure fails when it cannot be that small: an energy or a
time at or below zero, a reset that did not complete within the CLK-low phase, an offset sigma no larger than
what the bisection's resolution alone gives n samples (or fewer than two distinct sample offsets: mismatch was
off). A bench result is judged only when it names its netlist with that file's sha256 now and records the hash
of every input it was made from (the DUT, the specification's corners, conditions, reset and back-to-back tables,
the templates, the bench code) as `drsar bench` would make it now: a result from other inputs, without the hash,
or with corners merged from several runs is stale and fails.

The layout terms are not taken from the summaries alone: sign-off reads every tool report again with the flow's
own parsers (Magic's DRC report and log, KLayout's report, netgen's report, JSON and log, the extracted netlists,
the second extraction), checks that each still has the sha256 its step recorded and agrees with its summary, checks
the guard ring again on the current GDS, and follows the chain GDS -> DRC, LVS, ring, extraction (each records
the sha256 of the GDS it judged) -> extracted netlist (its sha256 in pex.json) -> extracted bench (which names
that netlist and sha256). The independent comparison must be of the bench results judged (their sha256), cover
every judged figure at every corner of both views, and agree within each row's tolerance (recomputed).

The two benches share ngspice, the kit's model library and spinit, the DUT netlist file (the same bytes), the
specification (each reads it with its own code), the Monte Carlo seeds (the independent bench takes each sample's
seed from bench 1's result, so both simulate the same dies) and drsar's small helpers (the subprocess call, jinja2
and number printing, the .subckt port reader, the specification loader): `drsar.bench.crosscheck.SHARED`.

It exits 1 when a layout term, the extraction, the report chain or the independent comparison fails (these are
never on the unmet list), or when a figure misses and is not on the unmet list; it exits 2 when an input could
not be read. No limit is ever revised: a figure that misses goes on the unmet list with its best value.

`drsar fft` judges the model: it exits 1 when one of its checks fails (the FFT's SNDR, SFDR and THD against a
sine fit of the same record, the LMS's convergence and stability, the noise-only SNDR against the noise powers
measured apart) or when the model, with every block at its derived limit, misses the binding ENOB or SFDR row
(the derived limits of `[budgets]` are meant to keep them). Its figures are behavioural: the binding rows stay
on the unmet list until the extracted converter meets them. `drsar plan` exits 1 on a redundancy gap, `drsar
weights` and `drsar energy-check` on a figure past their tolerance, `drsar budget` when `[budgets]` no longer
follow from the model; tests hold each of these on planted cases just past their limits.

## The unmet list

`spec/unmet.toml` is the one list of unmet rows; `drsar unmet` prints it (CI prints it at the end). It holds
every binding row not yet met, every stretch row (measured and printed; stretch rows gate nothing), every
command, cell, proof and fault of the drsar requirements not built yet, and every cell figure that misses its
limit, each with its reason and best figure. `drsar unmet --check` (part of `make`) fails when a judged figure
misses and is not listed, or when a listed figure now passes.

## The system model

`make bench-model` (a benchmark, not a test) at commit acccf203f5e6 on 8 cores: 3.4 million conversions per
second and 105 000 LMS updates per second on one core (642 000 per loop when a draw's six loops run as one
batch); `drsar fft --mc 200 --seed 11` took 46.8 s wall (least ENOB 10.61 bit, least SFDR 77.2 dB over 200
kit-mismatch draws at three corners).

`drsar fft` converts with the planned DAC (or one mismatch draw of it) in numpy: 14 decisions per conversion, the
first before any capacitor switches, each later one switching the capacitor `[dac.switching]` names; each decision
by the comparator that owns its bit, with that comparator's input-referred noise (its derived limit) and residual
offset (the binding offset row's 2 mV between every two neighbouring comparators, alternating); the sampled kT/C
noise from the capacitor network, once per sample; offset double conversion with C_P switched to either
reference; and the LMS of Nunes Section II-B on the weights and the digital perturbation (its reading of equations
(2)-(4) as a gradient descent, and why one weight is held, is the docstring of `drsar/system/lms.py`). Capacitor
mismatch is the kit's cap_mim_m3_1 model, read from `$PDK_ROOT` (0.086 % for a 60 fF capacitor), and, as a stress
case, 5 % on every capacitor. Every random number comes from numpy's seeded generators (`SeedSequence` of the seed,
the mismatch case and the draw index): the same command gives the same figures on any number of workers.

The model needs no transient noise source of ngspice: its noise is numpy's. (ngspice 45's TRNOISE cannot be seeded;
the comparator noise bench, which will size transient noise sources from `.noise`, is not built yet.)

## Layout of the repository

- `spec/drsar.toml` the specification; `spec/unmet.toml` the unmet list
- `src/drsar/` the package: `cells/` (device tables), `templates/` (jinja2), `layout/`, `flow/` (DRC, LVS,
  guard ring, extraction), `bench/`, `system/` (the DAC plan, the behavioural converter, LMS, FFT, budgets and
  their ngspice checks), `signoff.py`, `unmet.py`, `cli.py`
- `docs/<cell>.md` datasheets written by `drsar signoff`; `docs/system.md` and `docs/system/*.png` written by
  `drsar fft`
- `tests/` pytest; `tests/cases/` test inputs the project writes itself (synthetic result sets, planted-fault
  patches); `tests/fixtures/` files taken from elsewhere
- `build/` everything generated (git-ignored: GDS, extraction, waveforms, reports)
