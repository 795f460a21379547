"""spec/drsar.toml: its limits are the specification's table (drsar requirements, binding and stretch rows and
the corners; the spine's comp4 limits; the system model's derived block limits, [budgets]), written here as
literal values; a malformed spec, an unknown cell or corner
and a wrong kit each give one clear error line and exit 2 through the command line."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from drsar import paths, spec as specmod
from drsar.errors import DrsarError

SPEC = Path(__file__).resolve().parent.parent / "spec" / "drsar.toml"

# The specification's table, typed here as literal values (not read from spec/drsar.toml).
BINDING = {"enob": ("min", 10.5, "bit"), "sfdr": ("min", 75.0, "dB"), "odc_time": ("max", 100e-9, "s"),
           "power": ("max", 600e-6, "W"), "offset_diff": ("max", 2e-3, "V"), "area": ("max", 0.06, "mm2")}
STRETCH = {"enob_stretch": ("min", 11.5, "bit"), "fs_odc_stretch": ("min", 17.5e6, "S/s"),
           "fs_frozen_stretch": ("min", 35e6, "S/s"), "gate_oxide_stretch": ("max", 1.8, "V")}
COMP4 = {"energy": ("max", 140e-15, "J"), "offset_sigma": ("max", 46.1e-3, "V"), "t_decision": ("max", 1.0e-9, "s"),
         "t_reset": ("max", 0.3e-9, "s"), "back_to_back_errors": ("max", 0, "decisions"), "noise": ("max", 2.6e-3, "V")}
# the system model's derived limits (spec [budgets]), each with its derivation there
BUDGETS = {"timing.sampling": ("max", 20e-9, "s"), "timing.decision": ("max", 1.0e-9, "s"),
           "timing.reset": ("max", 0.3e-9, "s"), "timing.delay": ("max", 0.4e-9, "s"),
           "timing.logic": ("max", 0.3e-9, "s"), "timing.odc_turnaround": ("max", 1.0e-9, "s"),
           "comparators.comp1.noise": ("max", 1.0e-3, "V"), "comparators.comp2.noise": ("max", 0.53e-3, "V"),
           "comparators.comp3.noise": ("max", 0.86e-3, "V"), "comparators.comp4.noise": ("max", 2.6e-3, "V"),
           "comparators.comp1.energy": ("max", 150e-15, "J"), "comparators.comp2.energy": ("max", 170e-15, "J"),
           "comparators.comp3.energy": ("max", 150e-15, "J"),
           "power.dac": ("max", 30e-12, "J"), "power.rest": ("max", 258e-6, "W"),
           "offsets.comp4_comp3": ("max", 7.9e-3, "V"), "offsets.comp3_comp2": ("max", 3.4e-3, "V"),
           "offsets.comp2_comp1": ("max", 3.8e-3, "V")}
CORNERS = {"tt": (27, 1.8), "ss": (85, 1.62), "ff": (-40, 1.98)}


@pytest.fixture(scope="module")
def spec() -> dict:
    return specmod.load(SPEC)


def test_rows_are_the_specifications(spec):
    rows = spec["rows"]
    assert {k for k, r in rows.items() if r["kind"] == "binding"} == set(BINDING)
    assert {k for k, r in rows.items() if r["kind"] == "stretch"} == set(STRETCH)
    for name, (sense, limit, unit) in {**BINDING, **STRETCH}.items():
        r = rows[name]
        assert (r["sense"], r["unit"]) == (sense, unit), name
        assert r["limit"] == pytest.approx(limit, rel=1e-12), name


def test_comp4_limits_are_the_specifications(spec):
    lims = spec["cells"]["comp4"]["limits"]
    assert {k for k, v in lims.items() if "limit" in v} == set(COMP4)
    for name, (sense, limit, unit) in COMP4.items():
        assert (lims[name]["sense"], lims[name]["unit"]) == (sense, unit), name
        assert lims[name]["limit"] == pytest.approx(limit, rel=1e-12), name
    assert lims["noise"]["limit_from"] == "budgets.comparators.comp4.noise"
    assert specmod.cell_limits(spec, "comp4").keys() == COMP4.keys()


def test_budgets_are_the_specifications(spec):
    found = dict(specmod.budget_limits(spec))
    assert found.keys() == {f"budgets.{k}" for k in BUDGETS}
    for name, (sense, limit, unit) in BUDGETS.items():
        b = found[f"budgets.{name}"]
        assert (b["sense"], b["unit"]) == (sense, unit), name
        assert b["limit"] == pytest.approx(limit, rel=1e-12), name
        assert b["derivation"].strip() and b["source"].strip(), name


def _limits(d, path=()):
    """Every (dotted path, limit) anywhere in the specification."""
    if isinstance(d, dict):
        if "limit" in d:
            yield ".".join(path), d["limit"]
        for k, v in d.items():
            yield from _limits(v, path + (k,))


def test_no_limit_anywhere_differs_from_the_table(spec):
    expected = {f"rows.{k}": v[1] for k, v in {**BINDING, **STRETCH}.items()}
    expected |= {f"cells.comp4.limits.{k}": v[1] for k, v in COMP4.items()}
    expected |= {f"budgets.{k}": v[1] for k, v in BUDGETS.items()}
    found = dict(_limits(spec))
    assert found.keys() == expected.keys()
    for k, v in found.items():
        assert v == pytest.approx(expected[k], rel=1e-12), k


def test_corners_are_the_specifications(spec):
    assert spec["signoff"]["corners"] == ["tt", "ss", "ff"]
    assert spec["signoff"]["views"] == ["schematic", "extracted"]
    for name, (temp, vdd) in CORNERS.items():
        c = spec["corners"][name]
        assert (c["temp"], c["vdd"], c["model"], c["model_mc"]) == (temp, vdd, name, f"{name}_mm")


def test_reference_rows_and_dac(spec):
    assert spec["comparators"]["comp4"]["reference"] == {"noise_V": 971e-6, "energy_J": 60.7e-15, "offset_V": 46.1e-3}
    assert spec["comparators"]["comp4"]["bits"] == [8, 9, 10, 11, 12, 13]
    d = spec["dac"]
    assert (d["steps"], d["radix"], d["unit_fF"], d["cb_fF"], d["cp_fF"]) == (14, 1.86, 60.0, 94.8, 960.0)


# --------------------------------------------------------------------------- malformed specs via the CLI
def _sub(text: str, pattern: str, repl: str) -> str:
    new, n = re.subn(pattern, repl, text, count=1, flags=re.M)
    assert n == 1, pattern
    return new


BAD = [
    ("missing source", lambda t: _sub(t, r'^source = "drsar requirements, specification: checked at tt 27 C"\n', ""),
     "corners.tt has no 'source'"),
    ("bad sense", lambda t: _sub(t, r'(\[cells\.comp4\.limits\.energy\][^\[]*?)sense = "max"', r'\1sense = "maximum"'),
     "sense must be 'min' or 'max'"),
    ("unknown corner", lambda t: _sub(t, r'^corners = \["tt", "ss", "ff"\]', 'corners = ["tt", "ss", "ff", "xx"]'),
     "'xx', which is not in [corners]"),
    ("non-number limit", lambda t: _sub(t, r'^limit = 10\.5$', 'limit = "10.5"'),
     "rows.enob.limit must be a finite number"),
    ("not toml", lambda t: t + "\n[rows.enob\n", "not valid TOML"),
    ("limit typed twice", lambda t: _sub(t, r'^limit_from = "budgets.comparators.comp4.noise"$',
                                          'limit_from = "budgets.comparators.comp4.noise"\nlimit = 1e-3'),
     "both limit and limit_from"),
    ("limit_from nowhere", lambda t: _sub(t, r'^limit_from = "budgets.comparators.comp4.noise"$',
                                          'limit_from = "budgets.comparators.comp9.noise"'), "not in the specification"),
    ("budget without derivation", lambda t: _sub(t, r'^derivation = "See the comment above \[budgets.comparators.comp1.noise\]: power-optimal allocation, ENOB row \+ 0.2 bit at ss."\n',
                                                 ""), "budgets.comparators.comp1.noise has no 'derivation'"),
    ("budget limit not a number", lambda t: _sub(t, r'^limit = 0.53e-3$', 'limit = "0.53e-3"'),
     "budgets.comparators.comp2.noise.limit must be a finite number"),
]


def run_cli(*args: str, cwd: Path, build: Path, **extra: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, DRSAR_BUILD=str(build), **extra)
    return subprocess.run([sys.executable, "-m", "drsar.cli", *args], cwd=cwd, env=env, capture_output=True,
                          text=True, timeout=300, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("name,edit,words", BAD, ids=[b[0] for b in BAD])
def test_malformed_spec_one_line_exit_2(tmp_path, name, edit, words):
    bad = tmp_path / "bad.toml"
    bad.write_text(edit(SPEC.read_text()))
    cp = run_cli("--spec", str(bad), "netlist", cwd=tmp_path, build=tmp_path / "build")
    assert cp.returncode == 2, cp.stderr
    lines = cp.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("drsar netlist: error: spec"), cp.stderr
    assert words in lines[0]
    with pytest.raises(DrsarError):
        specmod.load(bad)


def test_missing_spec_file_exit_2(tmp_path):
    cp = run_cli("--spec", str(tmp_path / "none.toml"), "unmet", cwd=tmp_path, build=tmp_path / "build")
    assert cp.returncode == 2 and "file not found" in cp.stderr


@pytest.mark.parametrize("args,words", [
    (["netlist", "--corner", "xx"], "unknown corner 'xx'"),
    (["netlist", "--cell", "comp9"], "unknown cell 'comp9'"),
    (["signoff", "comp9"], "unknown cell 'comp9'"),
    (["drc", "comp9"], "unknown cell 'comp9'"),
])
def test_unknown_cell_or_corner_exit_2(tmp_path, args, words):
    cp = run_cli("--spec", str(SPEC), *args, cwd=tmp_path, build=tmp_path / "build")
    assert cp.returncode == 2, (cp.stdout, cp.stderr)
    lines = cp.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0]


def test_wrong_kit_is_a_clear_error(tmp_path, monkeypatch):
    bad = tmp_path / "nokit.toml"
    bad.write_text(_sub(SPEC.read_text(), r'^process = "sky130A"', 'process = "nokit"'))
    spec = specmod.load(bad)
    assert spec["meta"]["process"] == "nokit"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DrsarError, match="process kit 'nokit' not found"):
        paths.process_dir(spec["meta"]["process"])
    # through the command line: writing the benches needs the kit's model library
    cp = run_cli("--spec", str(bad), "netlist", "--corner", "tt", cwd=tmp_path, build=tmp_path / "build",
                 PDK_ROOT=str(tmp_path))
    assert cp.returncode == 2, (cp.stdout, cp.stderr)
    lines = cp.stderr.strip().splitlines()
    assert len(lines) == 1 and "nokit" in lines[0], cp.stderr
