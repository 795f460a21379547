"""Planted layout faults (drsar requirements, patches that must fail): each fault is a patch from tests/cases/
applied to a COPY of the tree (tests/treecopy.py), never a switch in the product. The copy's own `drsar gds comp4`
draws the faulty layout, then the one check that must catch it runs in the copy; it must exit 1 (a fail, not a
can't-run, which exits 2) and its JSON in the copy's build folder must name the term that failed. A clean copy run
the same way is the control: there every one of these checks passes, term by term.

| patch | check | term that fails |
|---|---|---|
| layout_net_short.patch (INP shorted to INN) | drsar lvs | netgen match; pins; port order (INN gone) |
| layout_net_open.patch (xp's M3-M5 strap left out) | drsar lvs | netgen match (pins, sizes, port order fine) |
| layout_pair_missized.patch (M1/M2 drawn 2.0 um, listed 2.5 um) | drsar lvs | netgen property errors (topology matches) |
| layout_m1_spacing_cut.patch (metal1 0.135 um from the ring) | drsar drc | Magic and KLayout, rule met1.2 / m1.2 only |
| layout_guard_ring_deleted.patch (ring's right side not drawn) | drsar guardring | no closed ring, no device enclosed |
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

import treecopy

CELL = "comp4"
REPORTS = {"drc": "drc/drc.json", "lvs": "lvs/lvs.json", "guardring": "guardring/guardring.json"}
PATCHES = ("layout_net_short.patch", "layout_net_open.patch", "layout_pair_missized.patch",
           "layout_m1_spacing_cut.patch", "layout_guard_ring_deleted.patch")


def drawn(tmp: Path, patch: str | None) -> Path:
    """A copy of the tree (patched when asked) with its comp4 layout drawn by its own `drsar gds`."""
    tree = treecopy.patched_copy(tmp, patch)
    cp = treecopy.drsar(tree, "gds", CELL, timeout=300)
    assert cp.returncode == 0, cp.stderr
    assert (tree / "build" / CELL / f"{CELL}.gds").is_file()
    return tree


def check(tree: Path, step: str) -> tuple[int, dict]:
    """Run one check of the copy; its exit code and the JSON it wrote in the copy's build folder."""
    report = tree / "build" / CELL / REPORTS[step]
    assert not report.exists()
    cp = treecopy.drsar(tree, step, CELL, timeout=300)
    assert cp.returncode in (0, 1), f"drsar {step} could not run: {cp.stderr}"
    return cp.returncode, json.loads(report.read_text())


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    tree = drawn(tmp_path_factory.mktemp("clean"), None)
    return {step: check(tree, step) for step in REPORTS}


@pytest.mark.parametrize("name", PATCHES)
def test_patch_is_marked_and_touches_only_the_layout_generator(name):
    patch = treecopy.CASES / name
    treecopy.check_patch_header(patch)
    targets = [line.split()[1] for line in patch.read_text().splitlines() if line.startswith("+++ ")]
    assert targets and all(t.startswith("b/src/drsar/layout/") for t in targets), targets


def test_clean_copy_passes_every_layout_check(clean):
    rc, drc = clean["drc"]
    assert rc == 0 and drc["pass"] and drc["magic"]["errors"] == 0 and drc["klayout"]["errors"] == 0, drc
    rc, lvs = clean["lvs"]
    n = lvs["netgen"]
    assert rc == 0 and lvs["pass"], lvs
    assert n["match"] and not n["property_errors"] and n["pins_ok"] and lvs["port_order"]["ok"], lvs
    rc, ring = clean["guardring"]
    assert rc == 0 and ring["pass"] and ring["rings"] >= 1 and ring["enclosed"] == ring["devices"] > 0, ring


def test_net_short_fails_lvs(tmp_path, clean):
    rc, lvs = check(drawn(tmp_path, "layout_net_short.patch"), "lvs")
    assert rc == 1 and lvs["pass"] is False, lvs
    n = lvs["netgen"]
    assert n["match"] is False and n["netlists_do_not_match"], n
    # INP and INN are one net: the extracted cell has lost a port, so pins and port order fail too
    assert "INN" not in lvs["port_order"]["extracted"] or "INP" not in lvs["port_order"]["extracted"], lvs
    assert n["pins_ok"] is False and lvs["port_order"]["ok"] is False, lvs
    assert clean["lvs"][1]["netgen"]["match"]


def test_net_open_fails_lvs(tmp_path, clean):
    rc, lvs = check(drawn(tmp_path, "layout_net_open.patch"), "lvs")
    assert rc == 1 and lvs["pass"] is False, lvs
    n = lvs["netgen"]
    # the connectivity term fails alone: pins, device sizes and port order are as in the clean layout
    assert n["match"] is False and n["netlists_do_not_match"] and n["badnets"] > 0, n
    assert n["pins_ok"] and not n["property_errors"] and lvs["port_order"]["ok"], lvs
    assert clean["lvs"][1]["netgen"]["match"]


def test_input_pair_missized_fails_lvs_on_the_device_size(tmp_path, clean):
    rc, lvs = check(drawn(tmp_path, "layout_pair_missized.patch"), "lvs")
    assert rc == 1 and lvs["pass"] is False, lvs
    n = lvs["netgen"]
    # the circuits still match as graphs: the size (property) term fails alone
    assert n["property_errors"] is True and n["properties"] > 0, n
    assert n["match"] and n["pins_ok"] and lvs["port_order"]["ok"], lvs
    assert not clean["lvs"][1]["netgen"]["property_errors"]


def test_m1_spacing_cut_fails_both_drc_decks(tmp_path, clean):
    rc, drc = check(drawn(tmp_path, "layout_m1_spacing_cut.patch"), "drc")
    assert rc == 1 and drc["pass"] is False, drc
    assert drc["magic"]["errors"] > 0 and drc["klayout"]["errors"] > 0, drc
    # each deck names the metal1 spacing rule, and only it
    assert drc["magic"]["rules"] and all("met1.2" in r for r in drc["magic"]["rules"]), drc["magic"]["rules"]
    assert set(drc["klayout"]["rules"]) == {"m1.2"}, drc["klayout"]["rules"]
    assert clean["drc"][1]["magic"]["errors"] == 0 and clean["drc"][1]["klayout"]["errors"] == 0


def test_guard_ring_deleted_fails_the_guard_ring_check(tmp_path, clean):
    rc, ring = check(drawn(tmp_path, "layout_guard_ring_deleted.patch"), "guardring")
    assert rc == 1 and ring["pass"] is False, ring
    assert ring["rings"] == 0 and ring["enclosed"] == 0 < ring["devices"], ring
    assert "no closed p-tap ring" in ring["detail"], ring
    assert clean["guardring"][1]["rings"] >= 1
