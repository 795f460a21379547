"""Monte Carlo seed derivation, the worse of the two decision inputs, the reset parts and their last one, the
back-to-back count, the offset statistics and the bisection floor of drsar.bench (no ngspice: planted values)."""
from __future__ import annotations

import math

import numpy as np
import pytest

from drsar.bench import decks, run
from drsar.errors import DrsarError


# ------------------------------------------------------------------------------------------ seed derivation
def test_seed_is_a_function_of_seed_and_index():
    assert decks.mc_seed(11, 0) == decks.mc_seed(11, 0)
    # pinned: a change of the derivation would silently change every sample of every recorded run
    assert decks.mc_seed(11, 0) == 452971046
    assert decks.mc_seed(11, 1) == 549904169
    assert decks.mc_seed(11, 2) == 54459230


def test_seeds_differ_between_samples_and_runs():
    seeds = {decks.mc_seed(s, i) for s in (0, 1, 11, 12) for i in range(200)}
    assert len(seeds) == 800
    assert all(1 <= n <= 2**31 - 2 for n in seeds)
    # a sample does not depend on how many samples the run has: it is the same deck for --mc 3 and --mc 30
    assert [decks.mc_seed(11, i) for i in range(3)] == [decks.mc_seed(11, i) for i in range(30)][:3]


@pytest.mark.parametrize("seed, index", [(11, -1), (11, 1.0), ("11", 0), (True, 0)])
def test_bad_seed_or_index(seed, index):
    with pytest.raises(DrsarError):
        decks.mc_seed(seed, index)


def test_mc_deck_of_a_sample_is_reproducible():
    from drsar import spec as specmod
    spec = specmod.load()
    a = decks.render_mc(spec, "comp4", "tt", "dut.spice", decks.mc_seed(11, 7))
    b = decks.render_mc(spec, "comp4", "tt", "dut.spice", decks.mc_seed(11, 7))
    c = decks.render_mc(spec, "comp4", "tt", "dut.spice", decks.mc_seed(11, 8))
    assert a == b and a != c


# ------------------------------------------------------------------------------------------ worse of two
def test_worse_picks_the_greater_in_both_orders():
    assert run.worse({"+0.001": 1.0, "-0.001": 2.0}) == ("-0.001", 2.0)
    assert run.worse({"-0.001": 2.0, "+0.001": 1.0}) == ("-0.001", 2.0)
    assert run.worse({"+0.001": 2.0, "-0.001": 1.0}) == ("+0.001", 2.0)
    assert run.worse({"-0.001": 1.0, "+0.001": 2.0}) == ("+0.001", 2.0)
    with pytest.raises(DrsarError):
        run.worse({})


@pytest.fixture(scope="module")
def runs(spec) -> list[dict]:
    return decks.tran_runs(spec, "comp4", "tt")


COND = {"vdd": 1.8, "vin_decision": [1e-3, -1e-3]}
T_CLK = 11.022e-9     # the CLK fall 50 % the planted logs give


def _part_values(part: dict, spec_: object) -> dict:
    """.meas values of one reset part. spec_: a time after the CLK fall (left the band through the edge away from
    its level, back at that time), None (never left), "never" (not back by the window's end) or ("both", t_lo, t_hi)
    (left through both edges, back through each at those times)."""
    n, lo, hi = part["meas"], part["lo"], part["hi"]
    inside = hi - 0.01 if lo is None else (lo + hi) / 2
    out = {n["end"]: inside}
    if lo is not None:
        out[n["min"]] = inside
    out[n["max"]] = inside
    if spec_ is None:
        return out
    if spec_ == "never":
        out[n["end"]] = (lo - 0.1) if lo is not None else hi + 0.1
        return out
    if isinstance(spec_, tuple):
        _, t_lo, t_hi = spec_
        out.update({n["min"]: lo - 0.5, n["lo"]: T_CLK + t_lo, n["max"]: hi + 0.05, n["hi"]: T_CLK + t_hi})
        return out
    if lo is not None:           # a node at its level (VDD) pulled down and back
        out.update({n["min"]: lo - 1.0, n["lo"]: T_CLK + spec_})
    else:                        # READY or an output that went high and came back below its edge
        out.update({n["max"]: hi + 1.0, n["hi"]: T_CLK + spec_})
    return out


def _meas(runs, tdec=(520e-12, 500e-12), q=(54e-15, 50e-15), parts=None, sense=True):
    """Bench 1 measurements for both decision inputs (p0 first, n1 second). parts: {tag: {part: see
    _part_values}}; a part not named left its band and came back 100 ps after the CLK fall."""
    parts = parts or {}
    m = {}
    for r, td, qq in zip(runs, tdec, q):
        t = r["tag"]
        vop, von = (1.8, 0.0) if (r["vin"] > 0) == sense else (0.0, 1.8)
        m.update({f"tdec_{t}": td, f"qvdd_{t}": -qq, f"qclk_{t}": -10e-15, f"voutp_{t}": vop,
                  f"voutn_{t}": von, f"vready_{t}": 1.8, r["clk_fall"]: T_CLK})
        for p in r["parts"]:
            m.update(_part_values(p, parts.get(t, {}).get(p["name"], 100e-12)))
    return m


def test_runs_are_both_inputs_in_order(runs):
    assert [r["vin"] for r in runs] == [1e-3, -1e-3] and [r["tag"] for r in runs] == ["p0", "n1"]
    assert [p["name"] for p in runs[0]["parts"]] == ["ready", "outp", "outn", "xp", "xn", "dp", "dn"]


@pytest.mark.parametrize("first, second", [(520e-12, 500e-12), (500e-12, 520e-12)])
def test_t_decision_is_the_greater_of_both_inputs(runs, first, second):
    f = run.tran_figures(_meas(runs, tdec=(first, second)), COND, runs)
    assert f["t_decision"] == max(first, second)
    assert f["detail"]["t_decision_pos"] == first
    assert f["detail"]["t_decision_neg"] == second
    assert f["detail"]["worst_input"]["t_decision"] == ("+0.001" if first > second else "-0.001")


@pytest.mark.parametrize("first, second", [(54e-15, 50e-15), (50e-15, 54e-15)])
def test_energy_is_the_greater_of_both_inputs(runs, first, second):
    f = run.tran_figures(_meas(runs, q=(first, second)), COND, runs)
    assert f["energy"] == pytest.approx((max(first, second) + 10e-15) * 1.8, rel=1e-12, abs=0)
    assert f["detail"]["runs"]["+0.001"]["q_vdd"] == first


PARTS = ["ready", "outp", "outn", "xp", "xn", "dp", "dn"]


@pytest.mark.parametrize("part", PARTS)
@pytest.mark.parametrize("later", ["p0", "n1"])
def test_t_reset_is_the_last_part_at_the_worse_input(runs, part, later):
    """Each part alone is the last one, at either input: t_reset is that part's time at the input where it is
    later (a min for either max gives another value)."""
    other = "n1" if later == "p0" else "p0"
    parts = {later: {part: 250e-12}, other: {part: 180e-12}}
    for t in ("p0", "n1"):       # every other part earlier, and different between parts and inputs
        for k, name in enumerate(PARTS):
            if name != part:
                parts[t][name] = 60e-12 + 10e-12 * k + (5e-12 if t == "p0" else 0.0)
    f = run.tran_figures(_meas(runs, parts=parts), COND, runs)
    key = "+0.001" if later == "p0" else "-0.001"
    assert f["t_reset"] == pytest.approx(250e-12, abs=1e-18)
    assert f["t_reset_complete"] is True
    assert f["detail"]["worst_input"]["t_reset"] == key
    assert f["detail"]["t_reset_last"] == part
    r = f["detail"]["runs"][key]
    assert r["t_reset_last"] == part and r["t_reset_parts"][part] == pytest.approx(250e-12, abs=1e-18)
    assert set(r["t_reset_parts"]) == set(PARTS)
    other_key = "-0.001" if key == "+0.001" else "+0.001"
    assert f["detail"]["runs"][other_key]["t_reset"] == pytest.approx(180e-12, abs=1e-18)


def test_a_part_that_never_left_is_zero(runs):
    """The losing output and the losing latch node stay in their band: time 0, and their crossings (which ngspice
    reports as failed then) are not asked for: _meas leaves them out."""
    parts = {t: {"outn": None, "xn": None} for t in ("p0", "n1")}
    f = run.tran_figures(_meas(runs, parts=parts), COND, runs)
    r = f["detail"]["runs"]["+0.001"]
    assert r["t_reset_parts"]["outn"] == 0.0 and r["t_reset_parts"]["xn"] == 0.0
    assert r["t_reset_parts"]["ready"] == pytest.approx(100e-12, abs=1e-18)
    assert f["t_reset_complete"] is True


@pytest.mark.parametrize("tag", ["p0", "n1"])
def test_a_part_not_back_in_the_clk_low_phase_is_incomplete(runs, tag):
    f = run.tran_figures(_meas(runs, parts={tag: {"dp": "never"}}), COND, runs)
    window = runs[0]["reset_to"] - T_CLK
    key = "+0.001" if tag == "p0" else "-0.001"
    assert f["t_reset_complete"] is False
    assert f["t_reset"] == pytest.approx(window, abs=1e-18) and f["t_reset"] > 1e-9
    assert f["detail"]["runs"][key]["t_reset_never_back"] == ["dp"]
    assert f["detail"]["runs"][key]["t_reset_last"] == "dp"
    other = "-0.001" if key == "+0.001" else "+0.001"
    assert f["detail"]["runs"][other]["t_reset_complete"] is True


@pytest.mark.parametrize("t_lo, t_hi", [(120e-12, 260e-12), (260e-12, 120e-12)])
def test_a_node_past_both_edges_is_back_at_its_later_entry(runs, t_lo, t_hi):
    f = run.tran_figures(_meas(runs, parts={"p0": {"xn": ("both", t_lo, t_hi)}}), COND, runs)
    assert f["detail"]["runs"]["+0.001"]["t_reset_parts"]["xn"] == pytest.approx(260e-12, abs=1e-18)
    assert f["t_reset"] == pytest.approx(260e-12, abs=1e-18)


def test_a_needed_crossing_that_is_missing_fails(runs):
    m = _meas(runs)
    del m[runs[1]["parts"][3]["meas"]["lo"]]          # xp of n1 left its band, its return is not in the log
    with pytest.raises(DrsarError, match="rlo_xp_n1"):
        run.tran_figures(m, COND, runs)


@pytest.mark.parametrize("name, keys, value", [
    ("energy", ("qvdd_p0", "qvdd_n1"), 20e-15),     # the supply took 20 fC in: (-20 + 10) fC x VDD < 0
    ("t_decision", ("tdec_p0", "tdec_n1"), -5e-12),
    ("t_decision", ("tdec_p0", "tdec_n1"), 0.0)])
def test_zero_or_negative_figures_are_recorded(runs, name, keys, value):
    f = run.tran_figures(dict(_meas(runs), **{k: value for k in keys}), COND, runs)
    assert f["nonpositive"] == [name] and f[name] <= 0


def test_a_reset_where_nothing_moved_is_recorded_as_zero(runs):
    parts = {t: {p: None for p in PARTS} for t in ("p0", "n1")}
    f = run.tran_figures(_meas(runs, parts=parts), COND, runs)
    assert f["t_reset"] == 0.0 and f["nonpositive"] == ["t_reset"]


def test_positive_figures_are_not_listed(runs):
    assert run.tran_figures(_meas(runs), COND, runs)["nonpositive"] == []


def test_sense_is_checked_per_input_sign(runs):
    m = _meas(runs)
    assert run.tran_figures(m, COND, runs)["sense_ok"] is True
    swapped = dict(m, voutp_p0=0.0, voutn_p0=1.8)       # OUTP low for INP > INN
    assert run.tran_figures(swapped, COND, runs)["sense_ok"] is False
    swapped = dict(m, voutp_n1=1.8, voutn_n1=0.0)       # OUTP high for INP < INN
    assert run.tran_figures(swapped, COND, runs)["sense_ok"] is False
    both_high = dict(m, voutn_p0=1.8)
    assert run.tran_figures(both_high, COND, runs)["sense_ok"] is False
    no_ready = dict(m, vready_n1=0.0)
    assert run.tran_figures(no_ready, COND, runs)["sense_ok"] is False


@pytest.mark.parametrize("vin, vop, von, vrd, ok", [
    (1e-3, 1.621, 0.179, 1.621, True), (-1e-3, 0.179, 1.621, 1.621, True),          # just inside 0.9 / 0.1 VDD
    (1e-3, 1.619, 0.0, 1.8, False), (1e-3, 1.8, 0.181, 1.8, False), (1e-3, 1.8, 0.0, 1.619, False),  # just past
    (-1e-3, 0.0, 1.619, 1.8, False), (-1e-3, 0.181, 1.8, 1.8, False),
    (1e-3, 0.9, 0.9, 1.8, False), (-1e-3, 1.8, 0.0, 1.8, False), (1e-3, 0.0, 1.8, 1.8, False)])
def test_decision_ok_edges(vin, vop, von, vrd, ok):
    assert run.decision_ok(vin, vop, von, vrd, 1.8) is ok


# ------------------------------------------------------------------------------------------ statistics
def test_sigma_is_the_sample_standard_deviation():
    x = [0.010, -0.020, 0.005, 0.030, -0.012]
    s = run.mc_stats(x, 0.95)
    assert s["offset_sigma"] == pytest.approx(float(np.std(x, ddof=1)), rel=1e-12)
    assert s["offset_mean"] == pytest.approx(float(np.mean(x)), rel=1e-12)


def test_confidence_interval_matches_tabulated_chi_square():
    # chi-square with 29 degrees of freedom: 2.5 % point 16.047, 97.5 % point 45.722 (standard tables)
    rng = np.random.default_rng(5)
    x = rng.normal(0.0, 0.02, 30)
    s = run.mc_stats(list(x), 0.95)
    sig = s["offset_sigma"]
    lo, hi = s["offset_sigma_ci95"]
    assert lo == pytest.approx(sig * math.sqrt(29 / 45.722), rel=1e-4)
    assert hi == pytest.approx(sig * math.sqrt(29 / 16.047), rel=1e-4)
    assert lo < sig < hi


def test_confidence_interval_narrows_with_more_samples_and_covers():
    rng = np.random.default_rng(11)
    widths = []
    for n in (10, 30, 200):
        s = run.mc_stats(list(rng.normal(0, 1, n)), 0.95)
        lo, hi = s["offset_sigma_ci95"]
        widths.append((hi - lo) / s["offset_sigma"])
    assert widths[0] > widths[1] > widths[2]
    # coverage of the true sigma (1.0) over many fixed-seed draws of 30: 95 % within sampling error
    hits = 0
    trials = 2000
    for _ in range(trials):
        lo, hi = run.mc_stats(list(rng.normal(0, 1, 30)), 0.95)["offset_sigma_ci95"]
        hits += lo <= 1.0 <= hi
    assert abs(hits / trials - 0.95) < 0.015


def test_statistics_refuse_too_few_or_bad_samples():
    with pytest.raises(DrsarError):
        run.mc_stats([0.01], 0.95)
    with pytest.raises(DrsarError):
        run.mc_stats([0.01, float("nan"), 0.02], 0.95)


# ------------------------------------------------------------------------------------------ Monte Carlo floor
def test_offset_sigma_floor_formula():
    r = 2 * decks.MC_BRACKET / 2 ** decks.MC_STEPS
    f = run.mc_floor([0.0, 0.0, 0.0, 0.0], r)
    assert f["offset_resolution"] == r
    assert f["offset_sigma_floor"] == pytest.approx(r / 2 * math.sqrt(4 / 3), rel=1e-15, abs=0)
    assert f["offset_distinct"] == 1
    two = run.mc_floor([0.1, 0.2], 1e-3)["offset_sigma_floor"]
    assert two == pytest.approx(0.5e-3 * math.sqrt(2), rel=1e-15, abs=0)


@pytest.mark.parametrize("n", [2, 3, 4, 7, 30])
def test_the_floor_is_the_largest_sigma_of_two_neighbouring_grid_values(n):
    """n offsets, each one of two bisection mid-points r apart (no mismatch, noise at a grid edge): every split
    gives a sample standard deviation at or below the floor, the even split (even n) exactly the floor."""
    r = 9.1552734375e-06
    floor = run.mc_floor([0.0] * n, r)["offset_sigma_floor"]
    sigmas = [float(np.std([0.0123] * k + [0.0123 + r] * (n - k), ddof=1)) for k in range(n + 1)]
    assert max(sigmas) <= floor * (1 + 1e-9)
    if n % 2 == 0:
        assert max(sigmas) == pytest.approx(floor, rel=1e-9, abs=0)


def test_distinct_offsets_are_counted():
    assert run.mc_floor([0.01, 0.01, -0.02, 0.01], 1e-5)["offset_distinct"] == 2
    assert run.mc_floor([0.01, 0.02, -0.02, 0.03], 1e-5)["offset_distinct"] == 4


@pytest.mark.parametrize("offsets, r", [([0.01], 1e-5), ([0.01, 0.02], 0.0), ([0.01, 0.02], float("nan")),
                                        ([0.01, 0.02], -1e-5)])
def test_floor_refuses_bad_input(offsets, r):
    with pytest.raises(DrsarError):
        run.mc_floor(offsets, r)


# ------------------------------------------------------------------------------------------ back-to-back
@pytest.fixture(scope="module")
def plan(spec) -> dict:
    return decks.b2b_plan(spec, "comp4", "tt")


def _b2b_meas(plan, overrides=None) -> dict:
    m = {}
    for r in plan["reads"]:
        vop, von = (1.8, 0.0) if r["vin"] > 0 else (0.0, 1.8)
        m.update({r["names"]["outp"]: vop, r["names"]["outn"]: von, r["names"]["ready"]: 1.8})
    for k, (q, v) in (overrides or {}).items():
        m[plan["reads"][k]["names"][q]] = v
    return m


def test_b2b_all_right(plan):
    f = run.b2b_figures(_b2b_meas(plan), COND, plan)
    assert f["back_to_back_errors"] == 0
    assert [d["vin"] for d in f["decisions"]] == plan["bb"]["vin_sequence"]
    assert all(d["ok"] for d in f["decisions"])


def test_b2b_counts_a_wrong_an_undecided_and_a_missing_ready(plan):
    wrong = {7: ("outp", 1.8)}                          # decision 7 (-1 mV after +100 mV): both outputs high
    f = run.b2b_figures(_b2b_meas(plan, wrong), COND, plan)
    assert f["back_to_back_errors"] == 1 and [d["index"] for d in f["decisions"] if not d["ok"]] == [7]
    undecided = {3: ("outp", 0.9)}
    f = run.b2b_figures(_b2b_meas(plan, {**wrong, **undecided}), COND, plan)
    assert f["back_to_back_errors"] == 2
    f = run.b2b_figures(_b2b_meas(plan, {0: ("ready", 0.2)}), COND, plan)
    assert f["back_to_back_errors"] == 1 and not f["decisions"][0]["ok"]


def test_b2b_missing_value_fails(plan):
    m = _b2b_meas(plan)
    del m[plan["reads"][9]["names"]["outn"]]
    with pytest.raises(DrsarError, match="bboutn_9"):
        run.b2b_figures(m, COND, plan)
