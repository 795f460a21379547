"""Monte Carlo seed derivation, worse-of-two picking and the offset statistics of drsar.bench."""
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


COND = {"vdd": 1.8, "vin_decision": [1e-3, -1e-3]}


def _meas(tdec_p, tdec_n, trst_p=150e-12, trst_n=140e-12, q_p=54e-15, q_n=50e-15):
    m = {}
    for tag, tdec, trst, q, (vop, von) in (("p0", tdec_p, trst_p, q_p, (1.8, 0.0)),
                                           ("n1", tdec_n, trst_n, q_n, (0.0, 1.8))):
        m.update({f"tdec_{tag}": tdec, f"trst_{tag}": trst, f"qvdd_{tag}": -q, f"qclk_{tag}": -10e-15,
                  f"voutp_{tag}": vop, f"voutn_{tag}": von, f"vready_{tag}": 1.8})
    return m


@pytest.mark.parametrize("first, second", [(520e-12, 500e-12), (500e-12, 520e-12)])
def test_t_decision_is_the_greater_of_both_inputs(first, second):
    f = run.tran_figures(_meas(first, second), COND)
    assert f["t_decision"] == max(first, second)
    assert f["detail"]["t_decision_pos"] == first
    assert f["detail"]["t_decision_neg"] == second
    assert f["detail"]["worst_input"]["t_decision"] == ("+0.001" if first > second else "-0.001")


@pytest.mark.parametrize("first, second", [(150e-12, 130e-12), (130e-12, 150e-12)])
def test_t_reset_is_the_greater_of_both_inputs(first, second):
    f = run.tran_figures(_meas(500e-12, 500e-12, first, second), COND)
    assert f["t_reset"] == max(first, second)


@pytest.mark.parametrize("first, second", [(54e-15, 50e-15), (50e-15, 54e-15)])
def test_energy_is_the_greater_of_both_inputs(first, second):
    f = run.tran_figures(_meas(500e-12, 500e-12, q_p=first, q_n=second), COND)
    assert f["energy"] == pytest.approx((max(first, second) + 10e-15) * 1.8, rel=1e-12)
    assert f["detail"]["runs"]["+0.001"]["q_vdd"] == first


def test_sense_is_checked_per_input_sign():
    m = _meas(500e-12, 500e-12)
    assert run.tran_figures(m, COND)["sense_ok"] is True
    swapped = dict(m, voutp_p0=0.0, voutn_p0=1.8)       # OUTP low for INP > INN
    assert run.tran_figures(swapped, COND)["sense_ok"] is False
    swapped = dict(m, voutp_n1=1.8, voutn_n1=0.0)       # OUTP high for INP < INN
    assert run.tran_figures(swapped, COND)["sense_ok"] is False
    both_high = dict(m, voutn_p0=1.8)
    assert run.tran_figures(both_high, COND)["sense_ok"] is False
    no_ready = dict(m, vready_n1=0.0)
    assert run.tran_figures(no_ready, COND)["sense_ok"] is False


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
