# drsar: `make` signs off every built cell (now comp4); `make test` runs the test suite (which runs `make` first).
# One run folder per worker under build/; ngspice runs one thread each; seeds are fixed in spec/drsar.toml.
PYTHON ?= python3
VENV   ?= .venv
BIN    := $(VENV)/bin
DRSAR  := $(BIN)/drsar
CELLS  ?= comp4
CELL   ?= comp4
BUILD  ?= build
MC_N   ?= $(shell $(BIN)/python -c "import tomllib;print(tomllib.load(open('spec/drsar.toml','rb'))['cells']['$(CELL)']['mc']['make_mc_samples'])" 2>/dev/null)

.PHONY: all venv netlist gds drc lvs pex guardring bench mc-short signoff unmet test mc clean
all: signoff unmet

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

# the short form of every bench: three corners, schematic and extracted, and the fixed-seed Monte Carlo
bench: netlist pex
	$(DRSAR) bench $(CELL) --mc 30 --seed 11
	$(DRSAR) bench $(CELL) --mc 30 --seed 11 --extracted

signoff: drc lvs guardring bench
	$(DRSAR) signoff $(CELL)

unmet: venv
	$(DRSAR) unmet --check

# more Monte Carlo samples (the specification's make_mc_samples), schematic and extracted
mc: netlist pex
	$(DRSAR) bench $(CELL) --mc $(MC_N) --seed 11
	$(DRSAR) bench $(CELL) --mc $(MC_N) --seed 11 --extracted

test: all
	$(BIN)/python -m pytest -q -rs tests

clean:
	rm -rf $(BUILD)
