"""Bench 1 against the independent bench (drsar.bench.independent) at tt on the schematic.

The two benches share the conditions and the clock but measure differently: bench 1 integrates source currents
with ngspice `.meas` over one cycle and bisects the offset; the independent bench reads the droop of precharged
supply capacitors over four cycles, times the edges from the binary raw waveform in numpy, and finds the offset
as the flip point of a slow input ramp, at Monte Carlo samples (11, 0..2).

Tolerances (drsar.bench.independent, where their reasons are written): energy and charges 1 %, times 1 %,
offsets 0.5 mV per sample. At tt the benches agree to about 0.1 % and 0.2 mV; the faults they must catch are
larger: a factor of 2 (100 %), the CLK charge left out (16 % of the energy), the smaller of the +1 mV / -1 mV
figures taken for the greater (decision time 5 %, reset time 11 %, energy 7 %), a falling edge taken for a
rising one (a CLK phase, 2 ns), an offset of the wrong sign (twice the offset, 20-46 mV on these samples).

Each fault is shown twice: on the figures themselves (a bench-1 entry altered in memory), and as a planted bug,
a patch under tests/cases/ applied to a copy of the tree whose bench 1 is run in ngspice."""
from __future__ import annotations

import copy
import json
from pathlib import Path

import pytest

from drsar import spec as specmod
from drsar.bench import independent, run

import treecopy

CELL = "comp4"
SEED = 11
INDICES = (0, 1, 2)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """Bench 1 at tt with Monte Carlo samples (11, 0..2), and the independent bench, in a temporary build."""
    build = tmp_path_factory.mktemp("build")
    mp = pytest.MonkeyPatch()
    mp.setenv("DRSAR_BUILD", str(build))
    try:
        spec = specmod.load()
        assert run.main(spec, CELL, corners=["tt"], mc=len(INDICES), seed=SEED, jobs=4) == 0
        b1 = json.loads((build / CELL / "bench" / "schematic.json").read_text())["corners"]["tt"]
        ind = independent.main(spec, CELL, "tt", seed=SEED, indices=INDICES, jobs=4,
                               workdir=build / "independent")
    finally:
        mp.undo()
    return b1, ind


def test_independent_bench_agrees_with_bench1(results):
    b1, ind = results
    assert independent.compare(b1, ind) == []


def test_both_benches_see_a_decision(results):
    b1, ind = results
    assert b1["sense_ok"] is True and ind["tran"]["sense_ok"] is True
    assert max(abs(o["offset"]) for o in ind["offsets"]) >= independent.OFFSET_MIN_SPREAD


# ------------------------------------------------------------------------------------------ faults in the figures
def _altered(b1: dict, change) -> dict:
    b = copy.deepcopy(b1)
    change(b)
    return b


def _halve_energy(b):
    b["energy"] /= 2
    for r in b["detail"]["runs"].values():
        r["energy"] /= 2


def _drop_clk(b):
    for r in b["detail"]["runs"].values():
        r["energy"] = r["q_vdd"] * b["detail"]["vdd"]
        r["q_clk"] = 0.0
    b["energy"] = max(r["energy"] for r in b["detail"]["runs"].values())


def _min_for_max(b):
    runs = b["detail"]["runs"].values()
    b["t_decision"] = min(r["t_decision"] for r in runs)
    b["t_reset"] = min(r["t_reset"] for r in runs)
    b["energy"] = min(r["energy"] for r in runs)


def _decision_to_ready_fall(b):
    # CLK rise -> READY fall of the same cycle: a CLK-high phase plus the reset time
    half = 0.5 / b["detail"]["conditions"]["fclk"]
    for r in b["detail"]["runs"].values():
        r["t_decision"] = half + r["t_reset"]
    b["t_decision"] = max(r["t_decision"] for r in b["detail"]["runs"].values())


def _decision_reset_swapped(b):
    b["t_decision"], b["t_reset"] = b["t_reset"], b["t_decision"]


def _sense_swapped(b):
    b["sense_ok"] = False


def _offset_sign(b):
    for s in b["detail"]["mc"]["samples"]:
        s["offset"] = -s["offset"]


def _offset_doubled(b):
    for s in b["detail"]["mc"]["samples"]:
        s["offset"] *= 2


@pytest.mark.parametrize("fault, figure", [
    (_halve_energy, "energy"), (_drop_clk, "q_clk"), (_min_for_max, "t_decision"),
    (_decision_to_ready_fall, "t_decision"), (_decision_reset_swapped, "t_reset"), (_sense_swapped, "sense"),
    (_offset_sign, "offset"), (_offset_doubled, "offset"),
])
def test_a_fault_in_bench1_figures_is_caught(results, fault, figure):
    b1, ind = results
    problems = independent.compare(_altered(b1, fault), ind)
    assert any(p.startswith(figure) for p in problems), problems


def test_a_missing_entry_is_a_difference(results):
    b1, ind = results
    b = copy.deepcopy(b1)
    del b["detail"]["mc"]
    assert independent.compare(b, ind)


# ------------------------------------------------------------------------------------------ planted bugs
def _patched_bench1(tmp_path: Path, patch: str, mc: int) -> dict:
    """Apply `patch` to a copy of the tree (tests/treecopy.py) and run that copy's bench 1 at tt."""
    tree = treecopy.patched_copy(tmp_path, patch)
    args = ["bench", CELL, "--corner", "tt", "-j", "4"] + (["--mc", str(mc), "--seed", str(SEED)] if mc else [])
    cp = treecopy.drsar(tree, *args)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    # the copy's own build folder holds the result: the copy's code ran, not the installed package
    return json.loads((tree / "build" / CELL / "bench" / "schematic.json").read_text())["corners"]["tt"]


@pytest.mark.parametrize("patch, mc, figure", [
    ("bench_energy_halved.patch", 0, "energy"),
    ("bench_min_for_max.patch", 0, "t_decision"),
    ("bench_ready_edge_swapped.patch", 0, "t_decision"),
    ("bench_offset_sign.patch", len(INDICES), "offset"),
])
def test_planted_bug_fails_the_comparison(results, tmp_path, patch, mc, figure):
    _, ind = results
    b1 = _patched_bench1(tmp_path, patch, mc)
    if not mc:
        # the comparison needs bench 1's Monte Carlo samples: take them from the clean run (the patch does
        # not touch the Monte Carlo path), so that only the planted fault can make it fail
        b1["detail"]["mc"] = results[0]["detail"]["mc"]
        b1["mc_seed"] = results[0]["mc_seed"]
    problems = independent.compare(b1, ind)
    assert any(p.startswith(figure) for p in problems), problems
