"""drsar signoff: the spec check. Synthetic result sets (tests/cases/signoff_comp4_clean.json, changed one item
at a time in code) are judged against spec/drsar.toml: each corner just past a limit fails, just inside passes,
for a max and a min limit and in each view; each term of the verdict fails alone; worst-corner picking is tested
on unequal inputs in both orders; missing and garbled inputs fail."""
from __future__ import annotations

import copy
import hashlib
import json
import math
from pathlib import Path

import pytest

from drsar import signoff, spec as specmod
from drsar.errors import DrsarError

CASES = Path(__file__).parent / "cases"
CELL = "comp4"


@pytest.fixture(autouse=True)
def reports_read_again(monkeypatch):
    """The synthetic sets have no tool reports: drsar.flow.chain.verify (tested on real reports in
    tests/test_flow_chain.py and tests/test_signoff_chain.py) answers as for a layout whose reports all read again."""
    from drsar.flow import chain
    monkeypatch.setattr(chain, "verify", lambda spec, cell: {t: [] for t in chain.TERMS})


def crosscheck_of(data: dict, view: str, bench_sha: str = "sha-of-the-bench-result") -> dict:
    """An independent comparison of a view that agrees with its bench result on every figure (as drsar crosscheck
    writes it, with the sha256 signoff finds for the bench result now); without the bench result, none."""
    if view not in data:
        return {"cell": CELL, "view": view, "pass": False, "corners": {}}
    b = data[view]
    corners_ = {c: {n: {"bench1": v, "independent": v, "difference": 0.0, "tolerance": 0.0, "verdict": "agree"}
                    for n, v in e.items() if isinstance(v, (int, float)) and not isinstance(v, bool)}
                for c, e in b["corners"].items()}
    return {"cell": CELL, "view": view, "netlist_sha256": b.get("netlist_sha256"), "bench1_sha256": bench_sha,
            "_bench1_sha256_now": bench_sha, "corners": corners_, "pass": True, "_auto": True}


def judge(spec, cell, results, unmet=None):
    """signoff.judge on a result set whose independent comparison agrees with the bench values as they are now
    (a test that changes a bench value changes what bench 1 and the independent bench both measured); the tests
    of the comparison itself call signoff.judge directly."""
    r = dict(results)
    if isinstance(r.get("crosscheck"), dict):
        r["crosscheck"] = {v: crosscheck_of(r, v) if isinstance(x, dict) and x.get("_auto") else x
                           for v, x in r["crosscheck"].items()}
    return signoff.judge(spec, cell, r, unmet)


@pytest.fixture
def clean() -> dict:
    data = json.loads((CASES / "signoff_comp4_clean.json").read_text())
    data.pop("_comment")
    data["crosscheck"] = {v: crosscheck_of(data, v) for v in ("schematic", "extracted")}
    return data


def views(spec):
    return list(spec["signoff"]["views"])


def corners(spec):
    return list(spec["signoff"]["corners"])


def past(limit: float, sense: str) -> float:
    """The next float past the limit (on the failing side)."""
    return math.nextafter(limit, math.inf if sense == "max" else -math.inf)


def inside(limit: float, sense: str) -> float:
    return math.nextafter(limit, -math.inf if sense == "max" else math.inf)


def with_min_figure(spec: dict, clean: dict, limit: float = 2.0) -> tuple[dict, dict]:
    """A copy of the spec with a synthetic min-limited figure (comp4 has none) and results that meet it."""
    s = copy.deepcopy(spec)
    s["cells"][CELL]["limits"]["swing_syn"] = {"figure": "synthetic min-limited figure (test only)", "sense": "min",
                                               "limit": limit, "unit": "V", "source": "test"}
    specmod.validate(s)
    r = copy.deepcopy(clean)
    for v in views(s):
        for i, c in enumerate(corners(s)):
            r[v]["corners"][c]["swing_syn"] = limit * (1.2 + 0.1 * i)
    return s, r


def test_clean_set_passes(spec, clean):
    rep = judge(spec, CELL, clean, [])
    assert rep["verdict"] == "pass", {t: r["detail"] for t, r in rep["terms"].items()}
    assert rep["exit"] == 0
    assert set(rep["terms"]) == set(signoff.term_names(spec)) == set(TERMS)


def test_judged_limits_are_the_specs(spec, clean):
    rep = judge(spec, CELL, clean, [])
    for v in views(spec):
        figs = rep["views_data"][v]["figures"]
        assert set(figs) == set(specmod.cell_limits(spec, CELL))
        for name, r in figs.items():
            lim = spec["cells"][CELL]["limits"][name]
            assert (r["limit"], r["sense"], r["unit"]) == (lim["limit"], lim["sense"], lim["unit"])
            assert set(r["corners"]) == set(spec["signoff"]["corners"])


@pytest.mark.parametrize("view", ["schematic", "extracted"])
@pytest.mark.parametrize("figure", ["energy", "offset_sigma", "t_decision", "t_reset"])
def test_max_limit_one_corner_just_past_fails(spec, clean, view, figure):
    lim = spec["cells"][CELL]["limits"][figure]
    assert lim["sense"] == "max"
    for bad in corners(spec):
        r = copy.deepcopy(clean)
        r[view]["corners"][bad][figure] = past(lim["limit"], "max")
        rep = judge(spec, CELL, r, [])
        rec = rep["views_data"][view]["figures"][figure]
        assert rec["verdict"] == "fail"
        assert [c for c, cr in rec["corners"].items() if cr["verdict"] == "fail"] == [bad]
        assert rec["worst"]["corner"] == bad
        assert rep["terms"][f"{view}_figures"]["verdict"] == "fail"
        other = [t for t, t_rec in rep["terms"].items() if t_rec["verdict"] == "fail"]
        assert other == [f"{view}_figures"]
        assert rep["exit"] == 1 and rep["unlisted_misses"] == [f"{view} {figure}"]
        # just inside, and exactly at the limit: pass
        for ok in (inside(lim["limit"], "max"), lim["limit"]):
            r[view]["corners"][bad][figure] = ok
            rep = judge(spec, CELL, r, [])
            assert rep["views_data"][view]["figures"][figure]["verdict"] == "pass"
            assert rep["exit"] == 0


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_one_wrong_back_to_back_decision_at_one_corner_fails(spec, clean, view):
    """The back-to-back limit is no wrong decision: one wrong decision at one corner fails that corner alone."""
    assert spec["cells"][CELL]["limits"]["back_to_back_errors"]["limit"] == 0
    for bad in corners(spec):
        r = copy.deepcopy(clean)
        r[view]["corners"][bad]["back_to_back_errors"] = 1
        rep = judge(spec, CELL, r, [])
        rec = rep["views_data"][view]["figures"]["back_to_back_errors"]
        assert [c for c, cr in rec["corners"].items() if cr["verdict"] == "fail"] == [bad]
        assert rep["unlisted_misses"] == [f"{view} back_to_back_errors"]


LOWER_BOUND_CASES = {
    # (figure, change to the corner entry, words of the reason)
    "energy zero": ("energy", {"energy": 0.0}, "cannot be zero or negative"),
    "energy negative": ("energy", {"energy": -1e-15}, "cannot be zero or negative"),
    "t_decision zero": ("t_decision", {"t_decision": 0.0}, "cannot be zero or negative"),
    "t_reset negative": ("t_reset", {"t_reset": -1e-12}, "cannot be zero or negative"),
    "t_reset not complete": ("t_reset", {"t_reset_complete": False}, "did not reset"),
    "t_reset completeness not given": ("t_reset", {"t_reset_complete": None}, "did not reset"),
    "flagged by the bench": ("t_decision", {"nonpositive": ["t_decision"]}, "zero or negative"),
    "back-to-back negative": ("back_to_back_errors", {"back_to_back_errors": -1}, "not a count"),
    "back-to-back not whole": ("back_to_back_errors", {"back_to_back_errors": 0.5}, "not a count"),
    "sigma at the floor": ("offset_sigma", {"offset_sigma": 5.3e-6}, "mismatch was off"),
    "sigma below the floor": ("offset_sigma", {"offset_sigma": 0.0}, "mismatch was off"),
    "one distinct offset": ("offset_sigma", {"offset_distinct": 1}, "mismatch was off"),
    "floor not given": ("offset_sigma", {"offset_sigma_floor": None}, "offset_sigma_floor"),
}


@pytest.mark.parametrize("view", ["schematic", "extracted"])
@pytest.mark.parametrize("case", sorted(LOWER_BOUND_CASES))
def test_a_figure_that_cannot_be_that_small_fails(spec, clean, view, case):
    """Lower bounds: a figure at or under what a working measurement can give fails at that corner alone, even
    when it is inside its max limit."""
    figure, change, words = LOWER_BOUND_CASES[case]
    r = copy.deepcopy(clean)
    for k, v in change.items():
        if v is None:
            r[view]["corners"]["ss"].pop(k)
        else:
            r[view]["corners"]["ss"][k] = v
    rep = judge(spec, CELL, r, [])
    rec = rep["views_data"][view]["figures"][figure]
    assert [c for c, cr in rec["corners"].items() if cr["verdict"] == "fail"] == ["ss"], case
    assert words in rec["corners"]["ss"]["reason"]
    assert {t for t, x in rep["terms"].items() if x["verdict"] == "fail"} == {f"{view}_figures"}


def test_sigma_just_above_the_floor_with_two_distinct_offsets_passes(spec, clean):
    r = copy.deepcopy(clean)
    e = r["extracted"]["corners"]["tt"]
    e["offset_sigma"] = math.nextafter(e["offset_sigma_floor"], math.inf)
    e["offset_distinct"] = 2
    assert judge(spec, CELL, r, [])["views_data"]["extracted"]["figures"]["offset_sigma"]["verdict"] == "pass"


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_min_limit_one_corner_just_past_fails(spec, clean, view):
    s, r0 = with_min_figure(spec, clean)
    assert judge(s, CELL, r0, [])["verdict"] == "pass"
    for bad in corners(s):
        r = copy.deepcopy(r0)
        r[view]["corners"][bad]["swing_syn"] = past(2.0, "min")
        rep = judge(s, CELL, r, [])
        rec = rep["views_data"][view]["figures"]["swing_syn"]
        assert rec["verdict"] == "fail"
        assert [c for c, cr in rec["corners"].items() if cr["verdict"] == "fail"] == [bad]
        assert rec["worst"]["corner"] == bad and rec["worst"]["margin"] < 0
        assert rep["exit"] == 1
        for ok in (inside(2.0, "min"), 2.0):
            r[view]["corners"][bad]["swing_syn"] = ok
            rep = judge(s, CELL, r, [])
            assert rep["views_data"][view]["figures"]["swing_syn"]["verdict"] == "pass"
            assert rep["verdict"] == "pass"


def test_worst_picks_greatest_for_max_least_for_min_in_both_orders():
    a = {"tt": 1.0, "ss": 3.0, "ff": 2.0}
    b = dict(reversed(list(a.items())))
    for vals in (a, b):
        assert signoff.worst(vals, "max") == ("ss", 3.0)
        assert signoff.worst(vals, "min") == ("tt", 1.0)
    # the same numbers on other corners
    c = {"tt": 3.0, "ss": 1.0, "ff": 2.0}
    assert signoff.worst(c, "max") == ("tt", 3.0)
    assert signoff.worst(c, "min") == ("ss", 1.0)


@pytest.mark.parametrize("order", [(0.5e-9, 0.9e-9, 0.7e-9), (0.9e-9, 0.5e-9, 0.7e-9), (0.7e-9, 0.5e-9, 0.9e-9)])
def test_worst_corner_in_judge_max(spec, clean, order):
    r = copy.deepcopy(clean)
    cs = corners(spec)
    for c, v in zip(cs, order):
        r["schematic"]["corners"][c]["t_decision"] = v
    rep = judge(spec, CELL, r, [])
    w = rep["views_data"]["schematic"]["figures"]["t_decision"]["worst"]
    assert w["corner"] == cs[order.index(max(order))] and w["value"] == max(order)
    assert w["margin"] == pytest.approx(1.0e-9 - max(order))


@pytest.mark.parametrize("order", [(2.5, 3.5, 3.0), (3.5, 2.5, 3.0), (3.0, 3.5, 2.5)])
def test_worst_corner_in_judge_min(spec, clean, order):
    s, r = with_min_figure(spec, clean)
    cs = corners(s)
    for c, v in zip(cs, order):
        r["extracted"]["corners"][c]["swing_syn"] = v
    rep = judge(s, CELL, r, [])
    w = rep["views_data"]["extracted"]["figures"]["swing_syn"]["worst"]
    assert w["corner"] == cs[order.index(min(order))] and w["value"] == min(order)


# --------------------------------------------------------------------------- each term of the verdict, alone
def _break(term: str, r: dict, spec: dict) -> None:
    c0 = corners(spec)[0]
    if term == "schematic_figures":
        r["schematic"]["corners"][c0]["energy"] = past(spec["cells"][CELL]["limits"]["energy"]["limit"], "max")
    elif term == "extracted_figures":
        r["extracted"]["corners"][c0]["t_reset"] = past(spec["cells"][CELL]["limits"]["t_reset"]["limit"], "max")
    elif term == "magic_drc":
        r["drc"]["magic"]["errors"] = 1
        r["drc"]["pass"] = False
    elif term == "klayout_drc":
        r["drc"]["klayout"]["errors"] = 1
        r["drc"]["pass"] = False
    elif term == "lvs":
        r["lvs"]["netgen"]["property_errors"] = True
        r["lvs"]["pass"] = False
    elif term == "port_order":
        ext = r["lvs"]["port_order"]["extracted"]
        ext[3], ext[4] = ext[4], ext[3]
        r["lvs"]["port_order"]["ok"] = False
        r["lvs"]["pass"] = False
    elif term == "guard_ring":
        r["guardring"]["enclosed"] = r["guardring"]["devices"] - 1
        r["guardring"]["pass"] = False
    elif term in ("extraction", "chain"):       # only the tool reports read again can fail these
        r["chain"][term] = [f"planted {term} problem"]
    elif term == "crosscheck":                  # the independent bench differs on one figure at one corner
        x = r["crosscheck"]["extracted"]
        x.pop("_auto")
        row = x["corners"][c0]["energy"]
        row.update(independent=row["bench1"] * 2, difference=row["bench1"], verdict="differ")
        x["pass"] = False
    else:
        raise AssertionError(term)


TERMS = ["schematic_figures", "extracted_figures", "crosscheck", "magic_drc", "klayout_drc", "lvs", "port_order", "guard_ring",
         "extraction", "chain"]
LAYOUT = ["magic_drc", "klayout_drc", "lvs", "port_order", "guard_ring", "extraction", "chain"]


@pytest.mark.parametrize("term", TERMS)
def test_each_term_fails_alone(spec, clean, term):
    r = copy.deepcopy(clean)
    _break(term, r, spec)
    rep = judge(spec, CELL, r, [])
    failing = [t for t, rec in rep["terms"].items() if rec["verdict"] == "fail"]
    assert failing == [term]
    assert rep["verdict"] == "fail" and rep["exit"] == 1


@pytest.mark.parametrize("term", LAYOUT)
def test_a_problem_found_reading_the_reports_again_fails_its_term_alone(spec, clean, term):
    """The summaries may all say pass: a problem drsar.flow.chain.verify finds in the tool reports themselves (a
    report cut short, a GDS changed after the step, an extracted netlist that does not chain) fails its term."""
    r = copy.deepcopy(clean)
    r["chain"][term] = ["planted: the report changed after the step wrote it"]
    rep = judge(spec, CELL, r, [])
    assert [t for t, x in rep["terms"].items() if x["verdict"] == "fail"] == [term]
    assert "planted" in rep["terms"][term]["detail"] and rep["exit"] == 1


@pytest.mark.parametrize("answer", [None, {}, {"magic_drc": "not a list"}])
def test_reports_not_read_again_fail_every_layout_term(spec, clean, answer):
    r = copy.deepcopy(clean)
    if answer is None:
        del r["chain"]
    else:
        r["chain"] = answer
    rep = judge(spec, CELL, r, [])
    assert {t for t, x in rep["terms"].items() if x["verdict"] == "fail"} == set(LAYOUT)


@pytest.mark.parametrize("term", LAYOUT)
def test_layout_terms_fail_even_with_every_figure_listed(spec, clean, term):
    everything = [{"id": f"x{n}", "kind": "figure", "ref": f"cells.{CELL}.limits.{n}"}
                  for n in specmod.cell_limits(spec, CELL)]
    r = copy.deepcopy(clean)
    _break(term, r, spec)
    rep = judge(spec, CELL, r, everything)
    assert rep["exit"] == 1 and rep["layout_failures"] == [term]


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_listed_miss_does_not_fail_exit_but_stays_a_fail(spec, clean, view):
    r = copy.deepcopy(clean)
    r[view]["corners"]["ss"]["t_decision"] = 1.2e-9
    entry = {"id": "t", "kind": "figure", "ref": f"cells.{CELL}.limits.t_decision", "views": [view]}
    rep = judge(spec, CELL, r, [entry])
    assert rep["terms"][f"{view}_figures"]["verdict"] == "fail"
    assert rep["verdict"] == "fail" and rep["exit"] == 0
    other = [v for v in views(spec) if v != view][0]
    rep = judge(spec, CELL, r, [dict(entry, views=[other])])
    assert rep["exit"] == 1


def test_drc_pass_flag_true_with_errors_fails(spec, clean):
    r = copy.deepcopy(clean)
    r["drc"]["klayout"]["errors"] = 4   # pass flag left true: the count decides
    rep = judge(spec, CELL, r, [])
    assert rep["terms"]["klayout_drc"]["verdict"] == "fail"


def test_port_order_with_ok_flag_true_but_swapped_fails(spec, clean):
    r = copy.deepcopy(clean)
    ext = r["lvs"]["port_order"]["extracted"]
    ext[0], ext[1] = ext[1], ext[0]
    rep = judge(spec, CELL, r, [])
    assert rep["terms"]["port_order"]["verdict"] == "fail"


def test_sense_not_ok_fails_the_transient_figures_of_that_corner(spec, clean):
    r = copy.deepcopy(clean)
    r["schematic"]["corners"]["ff"]["sense_ok"] = False
    rep = judge(spec, CELL, r, [])
    assert rep["terms"]["schematic_figures"]["verdict"] == "fail"
    figs = rep["views_data"]["schematic"]["figures"]
    for name in ("energy", "t_decision", "t_reset"):
        cr = figs[name]["corners"]["ff"]
        assert cr["verdict"] == "fail" and "sense_ok is false" in cr["reason"]
        assert cr["value"] == clean["schematic"]["corners"]["ff"][name]     # recorded, not judged a pass
        assert figs[name]["corners"]["tt"]["verdict"] == "pass"
    assert figs["offset_sigma"]["verdict"] == "pass"     # the Monte Carlo figure has its own bench
    assert rep["exit"] == 1


def test_short_monte_carlo_fails_offset(spec, clean):
    r = copy.deepcopy(clean)
    r["extracted"]["corners"]["tt"]["mc_n"] = spec["cells"][CELL]["mc"]["ci_samples"] - 1
    rep = judge(spec, CELL, r, [])
    rec = rep["views_data"]["extracted"]["figures"]["offset_sigma"]
    assert rec["verdict"] == "fail" and "Monte Carlo" in rec["corners"]["tt"]["reason"]


# --------------------------------------------------------------------------- garbled or missing inputs
GARBLE = [
    ("schematic", ["corners", "tt", "energy"], None, "missing"),
    ("schematic", ["corners", "ss", "t_reset"], float("nan"), "not a finite number"),
    ("extracted", ["corners", "ff", "t_decision"], "0.5n", "not a number"),
    ("extracted", ["corners", "ss"], None, "missing"),
    ("extracted", ["corners", "tt", "offset_sigma"], True, "not a number"),
    ("schematic", ["view"], "extracted", "not 'schematic'"),
    ("schematic", ["corners", "tt", "sense_ok"], None, "missing"),
    ("extracted", ["corners", "ss", "sense_ok"], "true", "not true or false"),
    ("schematic", ["corners", "ff", "mc_n"], None, "missing"),
    ("drc", ["magic", "errors"], None, "missing"),
    ("drc", ["klayout", "errors"], "0", "not an error count"),
    ("drc", ["klayout", "errors"], -1, "not an error count"),
    ("lvs", ["netgen", "match"], None, "missing"),
    ("lvs", ["netgen", "pins_ok"], "yes", "not true or false"),
    ("lvs", ["port_order", "extracted"], None, "missing"),
    ("guardring", ["rings"], None, "missing"),
    ("guardring", ["enclosed"], 20.5, "not an error count"),
    ("guardring", ["cell"], "comp3", "not 'comp4'"),
]


@pytest.mark.parametrize("key,path,value,words", GARBLE)
def test_garbled_input_fails(spec, clean, key, path, value, words):
    r = copy.deepcopy(clean)
    d = r[key]
    for k in path[:-1]:
        d = d[k]
    if value is None:
        del d[path[-1]]
    else:
        d[path[-1]] = value
    rep = judge(spec, CELL, r, [])
    assert rep["verdict"] == "fail" and rep["exit"] == 1
    details = " ".join(t["detail"] for t in rep["terms"].values())
    assert words in details


@pytest.mark.parametrize("key", ["drc", "lvs", "guardring", "schematic", "extracted"])
def test_missing_input_fails_its_terms(spec, clean, key):
    r = copy.deepcopy(clean)
    del r[key]
    r["errors"] = {key: f"{key} file is missing"}
    rep = judge(spec, CELL, r, [])
    assert rep["verdict"] == "fail" and rep["exit"] == 1
    failing = {t for t, rec in rep["terms"].items() if rec["verdict"] == "fail"}
    expect = {"drc": {"magic_drc", "klayout_drc"}, "lvs": {"lvs", "port_order"}, "guardring": {"guard_ring"},
              "schematic": {"schematic_figures", "crosscheck"}, "extracted": {"extracted_figures", "crosscheck"}}[key]
    assert failing == expect
    for t in expect:
        assert "missing" in rep["terms"][t]["detail"]


def _write_build(root: Path, clean: dict, spec: dict | None = None) -> None:
    clean = {k: v for k, v in clean.items() if k in signoff.INPUTS}
    """The result set as build files under `root` (DRSAR_BUILD): each bench view gets a small DUT netlist of its
    own, named by the result with its sha256 and the inputs hash drsar bench would record for it now."""
    from drsar.bench import run as benchrun
    spec = spec or specmod.load()
    for key, rel in signoff.INPUTS.items():
        p = root / CELL / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        data = copy.deepcopy(clean[key])
        if key in spec["signoff"]["views"] and data.get("netlist") == f"build/{CELL}/bench/{key}_dut.spice":
            net = root / CELL / "bench" / f"{key}_dut.spice"
            net.write_text(f".subckt {CELL} VDD VSS CLK INP INN OUTP OUTN READY\n* {key} (test)\n.ends\n")
            data["netlist_sha256"] = hashlib.sha256(net.read_bytes()).hexdigest()
            data["inputs_sha256"] = benchrun.inputs_hash(spec, CELL, key, net)
        p.write_text(json.dumps(data))
        if key in spec["signoff"]["views"]:
            x = crosscheck_of({key: data}, key, hashlib.sha256(p.read_bytes()).hexdigest())
            x.pop("_bench1_sha256_now")
            x.pop("_auto")
            signoff.crosscheck_path(CELL, key).write_text(json.dumps(x))


def test_main_writes_report_and_datasheet(spec, clean, tmp_path, monkeypatch):
    monkeypatch.setenv("DRSAR_BUILD", str(tmp_path / "build"))
    _write_build(tmp_path / "build", clean)
    import gdstk
    lib = gdstk.Library()
    lib.new_cell(CELL).add(gdstk.rectangle((0, 0), (20.0, 10.0), layer=68))
    lib.write_gds(str(tmp_path / "build" / CELL / f"{CELL}.gds"))
    assert signoff.main(spec, CELL, docs=tmp_path / "docs", unmet=[]) == 0
    rep = json.loads((tmp_path / "build" / CELL / "signoff.json").read_text())
    assert rep["verdict"] == "pass" and rep["command"] == "drsar signoff comp4" and rep["commit"]
    assert set(rep["terms"]) == set(TERMS) and all(t["verdict"] == "pass" for t in rep["terms"].values())
    for v in views(spec):
        vd = rep["views_data"][v]
        assert vd["command"] and vd["commit"]
        for name, lim in specmod.cell_limits(spec, CELL).items():
            r = vd["figures"][name]
            assert r["limit"] == lim["limit"] and r["worst"]["corner"] in corners(spec)
            for c in corners(spec):
                assert r["corners"][c]["value"] == clean[v]["corners"][c][name]
                assert r["corners"][c]["verdict"] == "pass" and r["corners"][c]["margin"] >= 0
    assert rep["area_mm2"] == pytest.approx(200e-6)
    md = (tmp_path / "docs" / f"{CELL}.md").read_text()
    for c in corners(spec):
        assert f"| {c} |" in md or f" {c} " in md
    assert "worst corner" in md and "95 % CI" in md and "Reference rows" in md and "60.7 fJ" in md
    assert "drsar bench comp4 --mc 30 --seed 11 --extracted" in md
    assert "0.000200 mm2" in md
    assert str(tmp_path) not in md   # no machine path in the committed datasheet


# a bench result missing or damaged also leaves the independent comparison without the result it was made against
TERMS_OF_INPUT = {"drc": {"magic_drc", "klayout_drc"}, "lvs": {"lvs", "port_order"}, "guardring": {"guard_ring"},
                  "schematic": {"schematic_figures", "crosscheck"}, "extracted": {"extracted_figures", "crosscheck"}}


@pytest.mark.parametrize("key", sorted(signoff.INPUTS))
@pytest.mark.parametrize("damage", ["missing", "truncated", "empty", "not an object"])
def test_main_damaged_file_writes_failing_report_then_errors(spec, clean, tmp_path, monkeypatch, key, damage):
    monkeypatch.setenv("DRSAR_BUILD", str(tmp_path / "build"))
    _write_build(tmp_path / "build", clean)
    p = tmp_path / "build" / CELL / signoff.INPUTS[key]
    if damage == "missing":
        p.unlink()
    elif damage == "truncated":
        p.write_text(p.read_text()[: len(p.read_text()) // 2])
    elif damage == "empty":
        p.write_text("")
    else:
        p.write_text("[1, 2]")
    words = {"missing": "is missing", "not an object": "JSON object"}.get(damage, "not readable JSON")
    with pytest.raises(DrsarError, match=words):
        signoff.main(spec, CELL, docs=tmp_path / "docs", unmet=[])
    rep = json.loads((tmp_path / "build" / CELL / "signoff.json").read_text())
    assert rep["verdict"] == "fail"
    failing = {t for t, r in rep["terms"].items() if r["verdict"] == "fail"}
    assert failing == TERMS_OF_INPUT[key]
    md = (tmp_path / "docs" / f"{CELL}.md").read_text()
    assert "area: not measured" in md and signoff.INPUTS[key].split("/")[-1] in md


def test_main_truncated_gds_errors(spec, clean, tmp_path, monkeypatch):
    monkeypatch.setenv("DRSAR_BUILD", str(tmp_path / "build"))
    _write_build(tmp_path / "build", clean)
    (tmp_path / "build" / CELL / f"{CELL}.gds").write_bytes(b"\x00\x06\x00\x02\x02")
    with pytest.raises(DrsarError, match="gds"):
        signoff.main(spec, CELL, docs=tmp_path / "docs", unmet=[])


def test_main_figure_miss_exit_1(spec, clean, tmp_path, monkeypatch):
    monkeypatch.setenv("DRSAR_BUILD", str(tmp_path / "build"))
    clean["extracted"]["corners"]["ss"]["t_decision"] = past(1.0e-9, "max")
    _write_build(tmp_path / "build", clean)
    assert signoff.main(spec, CELL, docs=tmp_path / "docs", unmet=[]) == 1
    md = (tmp_path / "docs" / f"{CELL}.md").read_text()
    assert "(FAIL)" in md and "Misses not on the unmet list: extracted t_decision" in md


def test_unknown_cell_is_an_error(spec, clean):
    with pytest.raises(DrsarError, match="unknown cell"):
        judge(spec, "comp9", clean, [])


def test_cli_exit_codes(spec, clean, tmp_path, monkeypatch, capsys):
    """`drsar signoff comp4` through the command line in a folder of its own: 0 on the clean set, 1 on an unlisted
    miss and on a DRC error, 2 (one line on stderr) on a missing input. In-process, so that the synthetic set's
    reports-read-again answer (the autouse fixture) holds; the subprocess form is in tests/test_signoff_chain.py."""
    import shutil
    from drsar import cli
    root = tmp_path / "root"
    (root / "spec").mkdir(parents=True)
    repo = Path(__file__).resolve().parent.parent
    for f in ("drsar.toml", "unmet.toml"):
        shutil.copy(repo / "spec" / f, root / "spec" / f)
    monkeypatch.setenv("DRSAR_ROOT", str(root))
    monkeypatch.setenv("DRSAR_BUILD", str(root / "build"))

    def run() -> int:
        return cli.main(["signoff", CELL])

    _write_build(root / "build", clean, spec)
    assert run() == 0
    assert (root / "docs" / f"{CELL}.md").is_file()
    from drsar import unmet
    entries = unmet.load(root / "spec" / "unmet.toml")
    free = [(v, n) for v in views(spec) for n in specmod.cell_limits(spec, CELL)
            if not signoff.listed(entries, CELL, v, n)]
    assert free, "every comp4 figure is on the unmet list"
    view, name = free[0]
    bad = copy.deepcopy(clean)
    bad[view]["corners"]["ss"][name] = past(spec["cells"][CELL]["limits"][name]["limit"], "max")
    _write_build(root / "build", bad, spec)
    capsys.readouterr()
    assert run() == 1 and f"{view} {name}" in capsys.readouterr().out
    bad = copy.deepcopy(clean)
    bad["drc"]["magic"]["errors"] = 2
    _write_build(root / "build", bad, spec)
    assert run() == 1
    (root / "build" / CELL / "guardring" / "guardring.json").unlink()
    capsys.readouterr()
    assert run() == 2
    err = capsys.readouterr().err
    assert len(err.strip().splitlines()) == 1 and "guardring.json" in err


def _stale_view(spec, tmp_path, monkeypatch, view, data_change=None, spec_change=None, net_change=None):
    """Write the clean set, damage one bench view's inputs, run main; returns the failing terms and the reason."""
    from drsar.bench import run as benchrun
    clean = json.loads((CASES / "signoff_comp4_clean.json").read_text())
    clean.pop("_comment")
    build = tmp_path / "build"
    monkeypatch.setenv("DRSAR_BUILD", str(build))
    _write_build(build, clean, spec)
    res = build / CELL / signoff.INPUTS[view]
    data = json.loads(res.read_text())
    net = build / CELL / "bench" / f"{view}_dut.spice"
    if spec_change:     # the result made under other specification entries than the checkout's
        other = copy.deepcopy(spec)
        spec_change(other)
        data["inputs_sha256"] = benchrun.inputs_hash(other, CELL, view, net)
    if data_change:
        data_change(data)
    res.write_text(json.dumps(data))
    if net_change:
        net_change(net)
    with pytest.raises(DrsarError) as exc:
        signoff.main(spec, CELL, docs=tmp_path / "docs", unmet=[])
    rep = json.loads((build / CELL / "signoff.json").read_text())
    return {t for t, r in rep["terms"].items() if r["verdict"] == "fail"}, str(exc.value)


STALE_CASES = {
    "netlist changed": dict(net_change=lambda n: n.write_text(n.read_text() + "* changed\n")),
    "netlist gone": dict(net_change=lambda n: n.unlink()),
    "no netlist hash": dict(data_change=lambda d: d.pop("netlist_sha256")),
    "no netlist named": dict(data_change=lambda d: d.pop("netlist")),
    "no inputs hash": dict(data_change=lambda d: d.pop("inputs_sha256")),
    "other inputs hash": dict(data_change=lambda d: d.update(inputs_sha256="0" * 64)),
    "other conditions": dict(spec_change=lambda s: s["cells"][CELL]["conditions"].update(cload=6e-15)),
    "other corner supply": dict(spec_change=lambda s: s["corners"]["ss"].update(vdd=1.6)),
    "other back-to-back run": dict(spec_change=lambda s: s["cells"][CELL]["back_to_back"].update(input_edge=20e-12)),
    "a subset of the corners (merged runs)": dict(spec_change=lambda s: s["signoff"].update(corners=["tt", "ss"])),
}


@pytest.mark.parametrize("view", ["schematic", "extracted"])
@pytest.mark.parametrize("case", sorted(STALE_CASES))
def test_stale_bench_result_is_not_judged(spec, tmp_path, monkeypatch, view, case):
    """A bench result is judged only when it names its netlist with the sha256 that file has now and records the
    hash of every input it was made from as drsar bench would make it now: otherwise its view fails, alone."""
    failing, why = _stale_view(spec, tmp_path, monkeypatch, view, **STALE_CASES[case])
    # the independent comparison was made against the result as it was: it fails with it where the file changed
    assert f"{view}_figures" in failing and failing <= {f"{view}_figures", "crosscheck"}, (case, failing)
    assert "stale" in why or "gone" in why, why


def test_fresh_bench_result_is_judged(spec, clean, tmp_path, monkeypatch):
    monkeypatch.setenv("DRSAR_BUILD", str(tmp_path / "build"))
    _write_build(tmp_path / "build", clean, spec)
    assert signoff.main(spec, CELL, docs=tmp_path / "docs", unmet=[]) == 0
    assert "its sha256 matches the file now" in (tmp_path / "docs" / f"{CELL}.md").read_text()


# ------------------------------------------------------------------------------- the independent comparison term
def _xc(clean: dict, view: str = "extracted") -> dict:
    x = clean["crosscheck"][view]
    x.pop("_auto", None)
    return x


XC_DAMAGE = {
    "a row past its tolerance, said to agree": (
        lambda x: x["corners"]["ss"]["t_reset"].update(independent=x["corners"]["ss"]["t_reset"]["bench1"] * 1.01,
                                                       tolerance=x["corners"]["ss"]["t_reset"]["bench1"] * 0.0099),
        "tolerance"),
    "a row said to differ": (lambda x: x["corners"]["tt"]["energy"].update(verdict="differ"), "independent"),
    "a judged figure not compared": (lambda x: x["corners"]["ff"].pop("offset_sigma"), "does not cover"),
    "a corner not compared": (lambda x: x["corners"].pop("ss"), "does not cover"),
    "pass not true": (lambda x: x.update(**{"pass": None}), "pass is None"),
    "made against another bench result": (lambda x: x.update(bench1_sha256="0" * 64), "another bench result"),
    "simulated another netlist": (lambda x: x.update(netlist_sha256="0" * 64), "another netlist"),
    "another bench-1 value than the judged": (
        lambda x: x["corners"]["tt"]["t_decision"].update(bench1=x["corners"]["tt"]["t_decision"]["bench1"] * 0.5,
                                                          independent=x["corners"]["tt"]["t_decision"]["bench1"] * 0.5),
        "not the judged"),
    "another view's comparison": (lambda x: x.update(view="schematic"), "is of"),
}


@pytest.mark.parametrize("case", sorted(XC_DAMAGE))
def test_an_independent_comparison_that_does_not_hold_fails_alone(spec, clean, case):
    damage, words = XC_DAMAGE[case]
    damage(_xc(clean))
    rep = signoff.judge(spec, CELL, clean, [])
    assert [t for t, x in rep["terms"].items() if x["verdict"] == "fail"] == ["crosscheck"], case
    assert words in rep["terms"]["crosscheck"]["detail"], rep["terms"]["crosscheck"]["detail"]
    assert rep["exit"] == 1 and "crosscheck" in rep["layout_failures"]


def test_a_row_just_inside_its_tolerance_passes_just_past_fails(spec, clean):
    x = _xc(clean)
    row = x["corners"]["ff"]["energy"]
    tol = row["bench1"] * 1e-3
    row.update(tolerance=tol, independent=row["bench1"] + tol * (1 - 1e-9))
    assert signoff.judge(spec, CELL, clean, [])["terms"]["crosscheck"]["verdict"] == "pass"
    row.update(independent=row["bench1"] + tol * (1 + 1e-9))
    assert signoff.judge(spec, CELL, clean, [])["terms"]["crosscheck"]["verdict"] == "fail"


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_a_missing_independent_comparison_fails_even_with_every_figure_listed(spec, clean, view):
    clean["crosscheck"][view] = "build/comp4/bench/crosscheck_x.json is missing"
    everything = [{"id": f"x{n}", "kind": "figure", "ref": f"cells.{CELL}.limits.{n}"}
                  for n in specmod.cell_limits(spec, CELL)]
    rep = signoff.judge(spec, CELL, clean, everything)
    assert rep["terms"]["crosscheck"]["verdict"] == "fail" and rep["exit"] == 1
    assert "is missing" in rep["terms"]["crosscheck"]["detail"]


def test_every_judged_figure_is_compared_at_every_corner_and_view(spec, clean):
    rep = signoff.judge(spec, CELL, clean, [])
    for view in views(spec):
        measured = {n for n in specmod.cell_limits(spec, CELL) if n in clean[view]["corners"]["tt"]}
        assert set(rep["crosscheck"][view]) == measured
        for n in measured:
            assert set(rep["crosscheck"][view][n]) == set(corners(spec))


@pytest.mark.parametrize("view", ["schematic", "extracted"])
@pytest.mark.parametrize("run_key", ["+0.001", "-0.001"])
def test_ready_falling_before_the_latch_has_reset_fails(spec, clean, view, run_key):
    """READY must fall last: one latch node back one step after READY at one input fails t_reset there alone, even
    when t_reset is inside its limit; READY and the node at the same time passes."""
    r = copy.deepcopy(clean)
    parts = r[view]["corners"]["ff"]["detail"]["runs"][run_key]["t_reset_parts"]
    parts["dn"] = math.nextafter(parts["ready"], math.inf)
    rep = judge(spec, CELL, r, [])
    rec = rep["views_data"][view]["figures"]["t_reset"]
    assert [c for c, cr in rec["corners"].items() if cr["verdict"] == "fail"] == ["ff"]
    assert "READY fell before the latch had reset" in rec["corners"]["ff"]["reason"] and "dn" in rec["corners"]["ff"]["reason"]
    parts["dn"] = parts["ready"]
    assert judge(spec, CELL, r, [])["views_data"][view]["figures"]["t_reset"]["verdict"] == "pass"


@pytest.mark.parametrize("damage", ["no runs", "no ready part", "only ready"])
def test_reset_parts_not_given_fail_t_reset(spec, clean, damage):
    r = copy.deepcopy(clean)
    det = r["extracted"]["corners"]["tt"]["detail"]
    if damage == "no runs":
        det.pop("runs")
    elif damage == "no ready part":
        det["runs"]["+0.001"]["t_reset_parts"].pop("ready")
    else:
        det["runs"]["-0.001"]["t_reset_parts"] = {"ready": 1e-10}
    rec = judge(spec, CELL, r, [])["views_data"]["extracted"]["figures"]["t_reset"]
    assert [c for c, cr in rec["corners"].items() if cr["verdict"] == "fail"] == ["tt"]
