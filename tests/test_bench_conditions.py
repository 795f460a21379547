"""The bench conditions and corners the decks use, compared with spec/drsar.toml (read here on its own), and
bad conditions in a specification refused with one clear error."""
from __future__ import annotations

import copy
import re
import tomllib

import pytest

from drsar import spec as specmod
from drsar.bench import decks
from drsar.errors import DrsarError
from drsar.paths import repo_root

CELL = "comp4"


@pytest.fixture(scope="module")
def raw_spec() -> dict:
    with (repo_root() / "spec" / "drsar.toml").open("rb") as fh:
        return tomllib.load(fh)


@pytest.fixture(scope="module")
def spec() -> dict:
    return specmod.load()


def _lines(deck: str, prefix: str) -> list[list[str]]:
    return [ln.split() for ln in deck.splitlines() if ln.split() and ln.split()[0].lower().startswith(prefix)]


def _pulse(line: list[str]) -> list[float]:
    text = " ".join(line)
    m = re.search(r"PULSE\(([^)]*)\)", text)
    assert m, text
    return [float(x) for x in m.group(1).split()]


def test_conditions_are_the_specs(spec, raw_spec):
    tbl = raw_spec["cells"][CELL]["conditions"]
    for name, cor in raw_spec["corners"].items():
        c = decks.conditions(spec, CELL, name)
        for key in ("vcm", "cload", "fclk", "duty", "tedge"):
            assert c[key] == tbl[key], key
        assert c["vin_decision"] == tbl["vin_decision"]
        assert c["period"] == pytest.approx(1 / tbl["fclk"], rel=1e-12)
        assert c["vdd"] == cor["vdd"] and c["temp"] == cor["temp"]
        assert c["corner"]["model"] == cor["model"] and c["corner"]["model_mc"] == cor["model_mc"]


def test_bench1_deck_uses_the_specs_conditions(spec, raw_spec, tmp_path):
    tbl = raw_spec["cells"][CELL]["conditions"]
    for name in raw_spec["signoff"]["corners"]:
        cor = raw_spec["corners"][name]
        deck = decks.render_tran(spec, CELL, name, "dut.spice")
        lib = _lines(deck, ".lib")
        assert len(lib) == 1 and lib[0][2] == cor["model"] and lib[0][1].endswith("combined/sky130.lib.spice")
        assert float(_lines(deck, ".temp")[0][1]) == cor["temp"]
        vdds = _lines(deck, "vdd_")
        assert len(vdds) == len(tbl["vin_decision"])
        assert all(float(v[3]) == cor["vdd"] for v in vdds)
        for clk in _lines(deck, "vclk_"):
            v0, v1, td, tr, tf, pw, per = _pulse(clk)
            assert (v0, v1) == (0.0, cor["vdd"])
            assert per == pytest.approx(1 / tbl["fclk"], rel=1e-6)
            assert tr == tf == pytest.approx(tbl["tedge"], rel=1e-6)
            # 50 % to 50 % high time = pw + one edge
            assert (pw + tr) / per == pytest.approx(tbl["duty"], rel=1e-6)
        inp = {v[0].lower(): float(v[3]) for v in _lines(deck, "vinp_")}
        inn = {v[0].lower(): float(v[3]) for v in _lines(deck, "vinn_")}
        diffs = sorted(inp[k] - inn["vinn_" + k[5:]] for k in inp)
        assert diffs == pytest.approx(sorted(tbl["vin_decision"]), abs=1e-9)
        assert all((inp[k] + inn["vinn_" + k[5:]]) / 2 == pytest.approx(tbl["vcm"]) for k in inp)
        loads = _lines(deck, "cload")
        assert len(loads) == 2 * len(tbl["vin_decision"])
        assert all(float(c[3]) == tbl["cload"] for c in loads)


def test_mc_deck_uses_the_mismatch_model_and_seed(spec, raw_spec):
    for name in raw_spec["signoff"]["corners"]:
        cor = raw_spec["corners"][name]
        deck = decks.render_mc(spec, CELL, name, "dut.spice", decks.mc_seed(11, 3))
        assert _lines(deck, ".lib")[0][2] == cor["model_mc"]
        assert _lines(deck, ".options")[0][1] == f"seed={decks.mc_seed(11, 3)}"
        assert float(_lines(deck, "vdd")[0][3]) == cor["vdd"]
        assert float(_lines(deck, ".temp")[0][1]) == cor["temp"]
        e = " ".join(_lines(deck, "einp")[0])
        assert f"{raw_spec['cells'][CELL]['conditions']['vcm']:g}" in e


def test_mc_defaults_are_the_specs(spec, raw_spec):
    m = decks.mc_defaults(spec, CELL)
    t = raw_spec["cells"][CELL]["mc"]
    assert (m["ci_samples"], m["ci_seed"], m["make_mc_samples"], m["confidence"]) == (
        t["ci_samples"], t["ci_seed"], t["make_mc_samples"], t["confidence"])


def test_a_changed_condition_reaches_the_deck(spec):
    s = copy.deepcopy(spec)
    s["cells"][CELL]["conditions"]["vcm"] = 0.7
    s["cells"][CELL]["conditions"]["cload"] = 7e-15
    s["corners"]["tt"]["vdd"] = 1.7
    deck = decks.render_tran(s, CELL, "tt", "dut.spice")
    inp = [float(v[3]) for v in _lines(deck, "vinp_")]
    assert sorted(inp) == pytest.approx([0.6995, 0.7005])
    assert all(float(c[3]) == 7e-15 for c in _lines(deck, "cload"))
    assert all(float(v[3]) == 1.7 for v in _lines(deck, "vdd_"))


@pytest.mark.parametrize("key, value", [
    ("vcm", "0.9"), ("vcm", float("nan")), ("vcm", 2.5), ("duty", 1.2), ("fclk", 0.0), ("tedge", 3e-9),
    ("vin_decision", [1e-3, 2e-3]), ("vin_decision", [1e-3]), ("vin_decision", "1mV"), ("cload", True),
])
def test_bad_conditions_are_refused(spec, key, value):
    s = copy.deepcopy(spec)
    s["cells"][CELL]["conditions"][key] = value
    with pytest.raises(DrsarError):
        decks.conditions(s, CELL, "tt")


def test_missing_condition_is_refused(spec):
    s = copy.deepcopy(spec)
    del s["cells"][CELL]["conditions"]["tedge"]
    with pytest.raises(DrsarError, match="tedge"):
        decks.conditions(s, CELL, "tt")


def test_unknown_corner_and_cell(spec):
    with pytest.raises(DrsarError, match="unknown corner"):
        decks.conditions(spec, CELL, "nokit")
    with pytest.raises(DrsarError, match="unknown cell"):
        decks.conditions(spec, "comp9", "tt")


def test_independent_decks_use_the_same_conditions(spec, raw_spec):
    from drsar.bench import independent
    tbl = raw_spec["cells"][CELL]["conditions"]
    cor = raw_spec["corners"]["tt"]
    tran, _ = independent.render_tran(spec, CELL, "tt", "dut.spice")
    b1 = decks.render_tran(spec, CELL, "tt", "dut.spice")
    assert _lines(tran, ".lib")[0][2] == cor["model"]
    # the same CLK waveform and inputs as bench 1
    assert [_pulse(c) for c in _lines(tran, "vclk_")] == [_pulse(c) for c in _lines(b1, "vclk_")]
    assert sorted(float(v[3]) for v in _lines(tran, "vinp_")) == sorted(float(v[3]) for v in _lines(b1, "vinp_"))
    assert all(float(v[3]) == cor["vdd"] for v in _lines(tran, "vpre_"))
    assert all(float(c[3]) == tbl["cload"] for c in _lines(tran, "cload"))
    ramp, _ = independent.render_ramp(spec, CELL, "tt", "dut.spice", decks.mc_seed(11, 0))
    assert _lines(ramp, ".lib")[0][2] == cor["model_mc"]
    assert _lines(ramp, ".options")[0][1] == f"seed={decks.mc_seed(11, 0)}"
    assert _pulse(_lines(ramp, "vclk")[0]) == _pulse(_lines(b1, "vclk_")[0])
