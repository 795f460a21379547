# drsar: `make` signs off every built cell (now comp4) and runs the system model (plan, weights proof, fft);
# `make test` runs the test suite (which runs `make` first).
# One run folder per worker under build/; ngspice runs one thread each; seeds are fixed in spec/drsar.toml.
PYTHON ?= python3
VENV   ?= .venv
BIN    := $(VENV)/bin
DRSAR  := $(BIN)/drsar
CELLS  ?= comp4
CELL   ?= comp4
BUILD  ?= build
SPECVAL = $(shell $(BIN)/python -c "import tomllib;print(tomllib.load(open('spec/drsar.toml','rb'))$(1))" 2>/dev/null)
MC_N   ?= $(call SPECVAL,['cells']['$(CELL)']['mc']['make_mc_samples'])
CI_N   ?= $(call SPECVAL,['cells']['$(CELL)']['mc']['ci_samples'])
CI_SEED ?= $(call SPECVAL,['cells']['$(CELL)']['mc']['ci_seed'])
FFT_N  ?= $(call SPECVAL,['model']['mc_draws'])
FFT_MC ?= $(call SPECVAL,['model']['make_mc_draws'])
FFT_SEED ?= $(call SPECVAL,['model']['mc_seed'])

.PHONY: all venv netlist gds drc lvs pex guardring bench crosscheck signoff unmet test mc clean \
        system plan weights fft energy-check bench-model
all: signoff system unmet

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

netlist: venv
	$(DRSAR) netlist --cell $(CELL) --corner tt
	$(DRSAR) netlist --cell $(CELL) --corner ss
	$(DRSAR) netlist --cell $(CELL) --corner ff

gds: venv
	$(DRSAR) gds $(CELL)

drc: gds
	$(DRSAR) drc $(CELL)

lvs: gds netlist
	$(DRSAR) lvs $(CELL)

guardring: gds
	$(DRSAR) guardring $(CELL)

pex: gds
	$(DRSAR) pex $(CELL)

# every bench at every corner, schematic and extracted, with the specification's fixed-seed Monte Carlo
bench: netlist pex
	$(DRSAR) bench $(CELL) --mc $(CI_N) --seed $(CI_SEED)
	$(DRSAR) bench $(CELL) --mc $(CI_N) --seed $(CI_SEED) --extracted

# the second, independent bench: every judged figure of both views measured again and compared
crosscheck: bench
	$(DRSAR) crosscheck $(CELL)
	$(DRSAR) crosscheck $(CELL) --extracted

signoff: drc lvs guardring bench crosscheck
	$(DRSAR) signoff $(CELL)

unmet: venv
	$(DRSAR) unmet --check

# the system model: the DAC plan, its weights against ngspice, the DAC energy against ngspice, the behavioural
# converter over the specification's Monte Carlo draws (docs/system.md and its plots)
system: plan weights energy-check fft

plan: venv
	$(DRSAR) plan spec/drsar.toml

weights: venv
	$(DRSAR) weights

energy-check: venv
	$(DRSAR) energy-check

fft: plan
	$(DRSAR) fft --mc $(FFT_N) --seed $(FFT_SEED)

# a benchmark, not a test: conversions and LMS updates per second on one core, and drsar fft --mc (make_mc_draws)
bench-model: venv
	$(BIN)/python -m drsar.system.benchmark --mc $(FFT_MC) --seed $(FFT_SEED)

# more Monte Carlo samples (the specification's make_mc_samples), schematic and extracted
mc: netlist pex
	$(DRSAR) bench $(CELL) --mc $(MC_N) --seed 11
	$(DRSAR) bench $(CELL) --mc $(MC_N) --seed 11 --extracted
	$(DRSAR) fft --mc $(FFT_MC) --seed $(FFT_SEED)

test: all
	$(BIN)/python -m pytest -q -rs tests

clean:
	rm -rf $(BUILD)
