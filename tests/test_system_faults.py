"""The system model's faults of the drsar requirements ("patches that must fail"), each a patch from tests/cases/
applied to a copy of the tree (tests/treecopy.py), run through the copy's own drsar:
  - halving C_B opens redundancy gaps that calibration cannot close: drsar plan exits non-zero naming the gap steps,
    and the ENOB with the draws' true weights (and with the LMS's) stays below the ENOB row;
  - giving comparator 4 the LSB bits fails ENOB: the least ENOB after calibration over the specification's draws falls
    below the row, where the clean copy meets it.
(The third, the LMS update's sign flipped, is tests/test_system_model.py::test_lms_sign_flipped_diverges.)"""
from __future__ import annotations

import json

import pytest

import treecopy
from drsar import spec as specmod

LIMIT = 10.5


def fft_report(tree, *args) -> tuple[int, dict]:
    cp = treecopy.drsar(tree, "fft", "--no-plots", *args)
    p = tree / "build" / "system" / "fft.json"
    assert p.is_file(), cp.stderr
    return cp.returncode, json.loads(p.read_text())


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    tree = treecopy.patched_copy(tmp_path_factory.mktemp("clean"), None)
    return tree, fft_report(tree)


def test_the_row_limit_is_the_specifications():
    assert specmod.load()["rows"]["enob"]["limit"] == LIMIT


def test_clean_copy_meets_the_enob_row(clean):
    _, (rc, rep) = clean
    assert rc == 0, rep["checks"]
    assert rep["rows"]["enob"]["verdict"] == "pass" and rep["rows"]["enob"]["value"] >= LIMIT


def test_cb_halved_opens_gaps_calibration_cannot_close(tmp_path):
    tree = treecopy.patched_copy(tmp_path, "spec_cb_halved.patch")
    cp = treecopy.drsar(tree, "plan", "spec/drsar.toml")
    assert cp.returncode == 1, cp.stdout + cp.stderr
    gaps = [line for line in cp.stdout.splitlines() if line.startswith("gap at step")]
    assert [g.split()[3] for g in gaps] == ["5", "6", "7"], gaps
    rc, rep = fft_report(tree, "--mc", "4")
    assert rc == 1
    kit = rep["summary"]["kit"]
    for mode in ("true", "after"):
        for noise in ("off", "on"):
            assert kit[mode][noise]["enob"]["max"] < LIMIT, (mode, noise, kit[mode][noise]["enob"])
    assert rep["rows"]["enob"]["verdict"] == "fail"


def test_comp4_given_the_lsb_bits_fails_enob(tmp_path, clean):
    tree = treecopy.patched_copy(tmp_path, "spec_comp4_lsb_bits.patch")
    rc, rep = fft_report(tree)
    row = rep["rows"]["enob"]
    assert rc == 1 and row["verdict"] == "fail" and row["value"] < LIMIT, row
    assert rep["settings"]["draws"] == clean[1][1]["settings"]["draws"]
    assert row["value"] < clean[1][1]["rows"]["enob"]["value"]
