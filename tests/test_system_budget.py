"""The derived block limits of spec [budgets] against the model's output (drsar budget): the noise allocation, the
comparators' energies, the DAC's energy, what the power row leaves, the timing split and the offset difference per
comparator boundary. A budget moved past its band on either side, one at a time, fails the comparison."""
from __future__ import annotations

import copy

import numpy as np
import pytest

from drsar.system import budget, model


@pytest.fixture(scope="module")
def derived(spec):
    return budget.derive(spec, offsets=False)


def test_the_specifications_budgets_follow_from_the_model(spec, derived):
    assert budget.compare(spec, derived) == []
    n = derived["noise"]
    assert n["corner"] == "ss" and n["proxy_enob"] == pytest.approx(n["target_enob"], abs=0.01)
    assert n["target_enob"] == pytest.approx(spec["rows"]["enob"]["limit"] + budget.MARGIN_BIT)
    # the Karush-Kuhn-Tucker products agree within 25 % except where the optimum is flat
    k = [v for v, f in zip(n["kkt_spread"], n["flat"]) if not f]
    assert max(k) / min(k) < 1.25, n["kkt_spread"]


def test_the_limits_meet_the_enob_target_on_the_proxy(spec, derived):
    st = model.settings(spec)
    proxy = budget.Proxy(st, next(c for c in st.corners if c.name == derived["noise"]["corner"]))
    assert proxy.enob(st.noise) >= derived["noise"]["target_enob"]
    assert proxy.enob(st.noise * 1.25) < derived["noise"]["target_enob"]


def _moved(spec, path, factor):
    s = copy.deepcopy(spec)
    cur = s
    for p in path.split("."):
        cur = cur[p]
    cur["limit"] = cur["limit"] * factor
    return s


@pytest.mark.parametrize("path,lo,hi", [
    ("budgets.comparators.comp1.noise", 0.80, 1.05), ("budgets.comparators.comp2.noise", 0.80, 1.05),
    ("budgets.comparators.comp3.noise", 0.80, 1.05), ("budgets.comparators.comp4.noise", 0.80, 1.05),
    ("budgets.comparators.comp2.energy", 0.94, 1.06), ("budgets.power.dac", 0.85, 1.1),
    ("budgets.power.rest", 0.99, 1.01)])
def test_one_budget_past_its_band_fails_alone(spec, derived, path, lo, hi):
    """Moved alone past its band on either side, a budget fails by name; what follows from it (the rest of the
    power row follows from the DAC's and the comparators' limits) is the only other finding."""
    for f in (lo, hi):
        probs = budget.compare(_moved(spec, path, f), derived)
        assert probs and probs[0].startswith(path), (f, probs)
        assert all(p.startswith("budgets.power.rest") for p in probs[1:]), probs


def test_timing_split_that_does_not_fit_fails(spec, derived):
    s = copy.deepcopy(spec)
    s["budgets"]["timing"]["delay"]["limit"] = 1.2e-9
    d = dict(derived, timing=budget.timing_split(s))
    assert not d["timing"]["fits"]
    assert any("over the row" in p for p in budget.compare(s, d))
    s = copy.deepcopy(spec)
    s["budgets"]["timing"]["decision"]["limit"] = 0.9e-9
    d = dict(derived, timing=budget.timing_split(s))
    assert any("comp4's t_decision" in p for p in budget.compare(s, d))


@pytest.mark.parametrize("key", ["comp4_comp3", "comp3_comp2", "comp2_comp1"])
def test_offset_limit_keeps_the_rows_and_just_past_the_largest_does_not(spec, key):
    st = model.settings(spec)
    names = list(st.comp_names)
    bnd = [f"{a}_{b}" for a, b in budget.boundaries(spec)]
    b = bnd.index(key)
    lim = spec["budgets"]["offsets"][key]["limit"]
    binding = spec["rows"]["offset_diff"]["limit"]

    def at(d):
        diffs = [binding] * len(bnd)
        diffs[b] = d
        return budget.rows_hold(spec, st, model.offset_pattern(spec, names, diffs))
    assert at(lim)["ok"]
    # the bisection's resolution is 8 mV / 2^10: past the largest it found by two of them, the rows fail
    assert not at(lim + 0.1e-3 + 2 * budget.OFFSET_HI / 2 ** budget.OFFSET_STEPS)["ok"]


@pytest.mark.parametrize("x,digits,want", [(1.042e-3, 2, 1.0e-3), (0.5372e-3, 2, 0.53e-3), (2.639e-3, 2, 2.6e-3),
                                           (9.99e-4, 2, 9.9e-4)])
def test_round_down(x, digits, want):
    assert budget.round_down(x, digits) == pytest.approx(want, rel=1e-12)


def test_round_up_energy():
    assert budget.round_up(146.9e-15, 10e-15) == pytest.approx(150e-15)
    assert budget.round_up(150e-15, 10e-15) == pytest.approx(150e-15)


def test_kkt_spread_and_the_offset_pattern(spec):
    a, s, n = np.array([1.0, 1.0]), np.array([2.0, 2 ** 0.75]), np.array([1.0, 1.0])
    assert budget.kkt_spread(a, s, n) == pytest.approx([4 / 3, 2 / 3])       # a s^4 / n = 16, 8
    names = list(spec["comparators"])
    off = model.offset_pattern(spec, names)
    # comp4 first in step order at 0, then alternating by the binding row's limit
    assert dict(zip(names, off)) == pytest.approx({"comp4": 0.0, "comp3": -2e-3, "comp2": 0.0, "comp1": -2e-3})
