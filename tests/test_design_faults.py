"""A key device mis-sized in the netlist (drsar requirements, CI: "a key device mis-sized") must make the spec
check fail on a figure. The fault is a patch from tests/cases/ applied to a copy of the tree (tests/treecopy.py);
the copy runs its own `drsar bench` (schematic, three corners, no Monte Carlo) and drsar.signoff.judge judges it.
A clean copy run the same way is the control: the same figure passes there."""
from __future__ import annotations

import json

import pytest

import treecopy
from drsar import signoff, spec as specmod

CELL = "comp4"


def judged(tmp_path, patch):
    tree = treecopy.patched_copy(tmp_path, patch)
    cp = treecopy.drsar(tree, "bench", CELL)
    assert cp.returncode == 0, cp.stderr
    data = json.loads((tree / "build" / CELL / "bench" / "schematic.json").read_text())
    spec = specmod.load(tree / "spec" / "drsar.toml")
    report = signoff.judge(spec, CELL, {"errors": {}, "schematic": data})
    return report["views_data"]["schematic"]["figures"]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return judged(tmp_path_factory.mktemp("clean"), None)


def test_clean_copy_meets_the_timing_and_energy_limits(clean):
    for name in ("t_decision", "t_reset", "energy"):
        assert clean[name]["verdict"] == "pass", (name, clean[name])


def test_input_pair_missized_fails_the_decision_time(tmp_path, clean):
    figs = judged(tmp_path, "design_input_pair_missized.patch")
    rec = figs["t_decision"]
    assert rec["verdict"] == "fail", rec
    # the miss is a real crossing of the limit, at the slow corner at least, and worse than the clean design
    failing = [c for c, cr in rec["corners"].items() if cr.get("verdict") == "fail"]
    assert "ss" in failing
    assert rec["worst"]["value"] > rec["limit"] > clean["t_decision"]["worst"]["value"]
