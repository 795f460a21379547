"""The bench conditions and corners the decks use, compared with spec/drsar.toml (read here on its own), and
bad conditions in a specification refused with one clear error."""
from __future__ import annotations

import copy
import re
import tomllib

import pytest

from drsar.bench import decks
from drsar.errors import DrsarError
from drsar.paths import repo_root

CELL = "comp4"


@pytest.fixture(scope="module")
def raw_spec() -> dict:
    with (repo_root() / "spec" / "drsar.toml").open("rb") as fh:
        return tomllib.load(fh)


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
        assert c["period"] == pytest.approx(1 / tbl["fclk"], rel=1e-12, abs=0)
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
            assert per == pytest.approx(1 / tbl["fclk"], rel=1e-6, abs=0)
            assert tr == tf == pytest.approx(tbl["tedge"], rel=1e-6, abs=0)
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


# ------------------------------------------------------------------------------------------ reset
def test_reset_is_the_specs(spec, raw_spec):
    t = raw_spec["cells"][CELL]["reset"]
    r = decks.reset(spec, CELL)
    assert (r["nodes"], r["level"], r["within"], r["outputs_below"]) == (
        t["nodes"], t["level"], t["within"], t["outputs_below"])


def test_reset_bands_and_probes_reach_the_deck(spec, raw_spec):
    t = raw_spec["cells"][CELL]["reset"]
    for name in raw_spec["signoff"]["corners"]:
        vdd = raw_spec["corners"][name]["vdd"]
        deck = decks.render_tran(spec, CELL, name, "dut.spice")
        for tag in ("p0", "n1"):
            for node in t["nodes"]:
                lo = [ln for ln in _lines(deck, ".meas") if ln[2] == f"rlo_{node}_{tag}"]
                assert len(lo) == 1 and lo[0][4] == f"v(x{tag}.{node})={vdd * (1 - t['within']):.6g}", lo
            outp = [ln for ln in _lines(deck, ".meas") if ln[2] == f"rhi_outp_{tag}"][0]
            assert outp[4] == f"v(outp_{tag})={vdd * t['outputs_below']:.6g}"
            ready = [ln for ln in _lines(deck, ".meas") if ln[2] == f"rhi_ready_{tag}"][0]
            assert ready[4] == f"v(ready_{tag})={vdd / 2:.6g}" and ready[5].startswith("fall=")


def test_reset_window_is_clk_fall_to_the_next_rise(spec):
    c = decks.conditions(spec, CELL, "tt")
    clk = decks.clock(c)
    r = decks.tran_runs(spec, CELL, "tt")[0]
    assert r["reset_from"] == pytest.approx(decks.fall_start(clk, decks.MEAS_CYCLE) + c["tedge"] / 2, rel=1e-12, abs=0)
    assert r["reset_to"] == pytest.approx(decks.rise_start(clk, decks.MEAS_CYCLE + 1), rel=1e-12, abs=0)


def test_a_changed_reset_reaches_the_deck(spec):
    s = copy.deepcopy(spec)
    s["cells"][CELL]["reset"].update(nodes=["xp", "xn"], within=0.05, level="vss")
    deck = decks.render_tran(s, CELL, "tt", "dut.spice")
    assert "rmin_dp_p0" not in deck and "rmin_xp_p0" in deck
    assert "v(xp0.xp)=-0.09 rise=LAST" in deck and "v(xp0.xp)=0.09 fall=LAST" in deck


@pytest.mark.parametrize("key, value", [
    ("nodes", []), ("nodes", "xp"), ("nodes", ["xp", "xp"]), ("nodes", ["xp", "OUTP"]), ("nodes", ["x p"]),
    ("nodes", [1]), ("level", "vcc"), ("level", 1.8), ("within", 0.0), ("within", 1.0), ("within", "0.1"),
    ("within", float("nan")), ("outputs_below", -0.1), ("outputs_below", True), ("outputs_below", 1.5),
])
def test_bad_reset_is_refused(spec, key, value):
    s = copy.deepcopy(spec)
    s["cells"][CELL]["reset"][key] = value
    with pytest.raises(DrsarError, match=f"reset.{key}"):
        decks.reset(s, CELL)


def test_missing_reset_is_refused(spec):
    s = copy.deepcopy(spec)
    del s["cells"][CELL]["reset"]
    with pytest.raises(DrsarError, match="reset"):
        decks.reset(s, CELL)
    s = copy.deepcopy(spec)
    del s["cells"][CELL]["reset"]["within"]
    with pytest.raises(DrsarError, match="within"):
        decks.reset(s, CELL)


# ------------------------------------------------------------------------------------------ back-to-back
def test_back_to_back_is_the_specs(spec, raw_spec):
    t = raw_spec["cells"][CELL]["back_to_back"]
    timing = raw_spec["budgets"]["timing"]
    bb = decks.back_to_back(spec, CELL)
    assert bb["high"] == pytest.approx(sum(timing[r.split(".")[-1]]["limit"] for r in t["high_from"]), rel=1e-15, abs=0)
    assert bb["high"] == pytest.approx(1.3e-9, rel=1e-12, abs=0) and bb["low"] == timing["reset"]["limit"] == 0.3e-9
    assert bb["vin_sequence"] == t["vin_sequence"] and bb["input_edge"] == t["input_edge"]


def test_b2b_deck_uses_the_specs_clock_and_inputs(spec, raw_spec):
    t = raw_spec["cells"][CELL]["back_to_back"]
    tbl = raw_spec["cells"][CELL]["conditions"]
    for name in raw_spec["signoff"]["corners"]:
        cor = raw_spec["corners"][name]
        deck = decks.render_b2b(spec, CELL, name, "dut.spice")
        assert _lines(deck, ".lib")[0][2] == cor["model"] and float(_lines(deck, ".temp")[0][1]) == cor["temp"]
        v0, v1, td, tr, tf, pw, per = _pulse(_lines(deck, "vclk")[0])
        assert (v0, v1) == (0.0, cor["vdd"]) and tr == tf == pytest.approx(tbl["tedge"], rel=1e-6, abs=0)
        assert pw + tr == pytest.approx(1.3e-9, rel=1e-6, abs=0) and per == pytest.approx(1.6e-9, rel=1e-6, abs=0)
        pts = {}
        for src in ("vinp", "vinn"):
            text = " ".join(_lines(deck, src)[0])
            nums = [float(x) for x in re.search(r"PWL\(([^)]*)\)", text).group(1).split()]
            pts[src] = list(zip(nums[0::2], nums[1::2]))
        times = [p[0] for p in pts["vinp"]]
        diffs = [a[1] - b[1] for a, b in zip(pts["vinp"], pts["vinn"])]
        assert times == sorted(times) and diffs[0] == pytest.approx(t["vin_sequence"][0], abs=1e-9)
        # each step starts at a CLK fall 50 %, lasts input_edge, and goes to the next entry
        for k in range(len(t["vin_sequence"]) - 1):
            t_s, t_e = times[1 + 2 * k], times[2 + 2 * k]
            assert t_s == pytest.approx(td + k * per + tr + pw + tf / 2, abs=1e-15)
            assert t_e - t_s == pytest.approx(t["input_edge"], rel=1e-6, abs=0)
            assert diffs[2 + 2 * k] == pytest.approx(t["vin_sequence"][k + 1], abs=1e-9)
        assert all((a[1] + b[1]) / 2 == pytest.approx(tbl["vcm"]) for a, b in zip(pts["vinp"], pts["vinn"]))
        reads = [ln for ln in _lines(deck, ".meas") if ln[2].startswith("bboutp_")]
        assert len(reads) == len(t["vin_sequence"])
        for k, ln in enumerate(reads):        # read 10 ps before each CLK fall starts
            assert float(ln[5].split("=")[1]) == pytest.approx(td + k * per + tr + pw - 10e-12, abs=1e-15)


@pytest.mark.parametrize("key, value", [
    ("high_from", []), ("high_from", "budgets.timing.decision"), ("high_from", ["budgets.timing.nokit"]),
    ("high_from", ["budgets.comparators.comp4.noise"]), ("low_from", "timing.reset"), ("low_from", None),
    ("vin_sequence", []), ("vin_sequence", [1e-3, 0.0]), ("vin_sequence", [1e-3, "1mV"]),
    ("vin_sequence", [float("inf")]), ("input_edge", 0.0), ("input_edge", -1e-12), ("input_edge", "10p"),
])
def test_bad_back_to_back_is_refused(spec, key, value):
    s = copy.deepcopy(spec)
    s["cells"][CELL]["back_to_back"][key] = value
    with pytest.raises(DrsarError, match="back_to_back|budgets"):
        decks.back_to_back(s, CELL)


def test_back_to_back_phases_must_hold_the_edges(spec):
    s = copy.deepcopy(spec)
    s["cells"][CELL]["conditions"]["tedge"] = 0.3e-9        # fits the bench-1 CLK, not the 0.3 ns low phase
    with pytest.raises(DrsarError, match="exceed the CLK edge"):
        decks.b2b_plan(s, CELL, "tt")


# ------------------------------------------------------------------------------------------ inputs hash
@pytest.fixture()
def hashed(tmp_path, monkeypatch):
    """A copy of the hashed templates and bench code, which the test may change."""
    import shutil

    from drsar.bench import run
    from drsar.paths import PACKAGE
    for name in run.HASHED_FILES:
        (tmp_path / "pkg" / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(PACKAGE / name, tmp_path / "pkg" / name)
    monkeypatch.setattr(run, "PACKAGE", tmp_path / "pkg")
    dut = tmp_path / "dut.spice"
    dut.write_bytes(b"* dut\n.subckt comp4 VDD VSS CLK INP INN OUTP OUTN READY\n.ends\n")
    return tmp_path


def _hash(spec, tmp, view="schematic", corners=("tt", "ss")):
    from drsar.bench import run
    return run.inputs_hash(spec, CELL, view, tmp / "dut.spice", corners=list(corners))


def test_inputs_hash_is_stable_and_ignores_what_the_bench_does_not_read(spec, hashed):
    h = _hash(spec, hashed)
    assert h == _hash(spec, hashed) == _hash(spec, hashed, corners=("ss", "tt", "tt"))
    s = copy.deepcopy(spec)
    s["cells"][CELL]["conditions"]["source"] = "another text"
    s["corners"]["ff"]["vdd"] = 2.0                       # a corner not run
    s["budgets"]["timing"]["delay"]["limit"] = 0.5e-9     # a budget the benches do not read
    s["cells"][CELL]["limits"]["energy"]["limit"] = 1e-12  # limits are signoff's
    assert _hash(s, hashed) == h
    copy_ = hashed / "copy.spice"                          # the same bytes elsewhere
    copy_.write_bytes((hashed / "dut.spice").read_bytes())
    from drsar.bench import run
    assert run.inputs_hash(spec, CELL, "schematic", copy_, corners=["tt", "ss"]) == h


@pytest.mark.parametrize("change", [
    ("corners", "tt", "vdd", 1.7), ("corners", "ss", "model_mc", "ss_other"),
    ("conditions", None, "tedge", 25e-12), ("reset", None, "within", 0.05), ("reset", None, "nodes", ["xp", "xn"]),
    ("back_to_back", None, "input_edge", 5e-12), ("mc", None, "confidence", 0.9),
    ("budget", "reset", "limit", 0.35e-9), ("budget", "logic", "limit", 0.25e-9),
])
def test_inputs_hash_changes_with_a_spec_entry(spec, hashed, change):
    h = _hash(spec, hashed)
    s = copy.deepcopy(spec)
    table, name, key, value = change
    if table == "corners":
        s["corners"][name][key] = value
    elif table == "budget":
        s["budgets"]["timing"][name][key] = value
    else:
        s["cells"][CELL][table][key] = value
    assert _hash(s, hashed) != h


def test_inputs_hash_changes_with_the_dut_a_template_a_code_file_the_view_and_the_corners(spec, hashed):
    from drsar.bench import run
    seen = {_hash(spec, hashed)}
    dut = hashed / "dut.spice"
    dut.write_bytes(dut.read_bytes().replace(b"* dut", b"* dux"))       # one byte
    seen.add(_hash(spec, hashed))
    for name in run.HASHED_FILES:
        p = hashed / "pkg" / name
        p.write_bytes(p.read_bytes() + b"\n")
        seen.add(_hash(spec, hashed))
    seen.add(_hash(spec, hashed, view="extracted"))
    seen.add(_hash(spec, hashed, corners=("tt",)))
    assert len(seen) == 3 + len(run.HASHED_FILES) + 1


def test_inputs_hash_refuses_a_missing_input(spec, hashed):
    from drsar.bench import run
    with pytest.raises(DrsarError, match="missing"):
        run.inputs_hash(spec, CELL, "schematic", hashed / "none.spice")
    (hashed / "pkg" / "bench" / "decks.py").unlink()
    with pytest.raises(DrsarError, match="decks.py"):
        _hash(spec, hashed)
    with pytest.raises(DrsarError, match="view"):
        run.inputs_record(spec, CELL, "layout", b"", ["tt"])
    with pytest.raises(DrsarError, match="unknown corner"):
        run.inputs_record(spec, CELL, "schematic", b"", ["nokit"])
