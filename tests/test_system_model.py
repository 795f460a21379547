"""The behavioural converter and its LMS (drsar.system.converter, lms, model, spectrum): an errorless conversion ends
within the last decision's weight of its input; the redundancy margin means what drsar.system.dac says; kT/C is
drawn once per sample; the LMS reading of Nunes equations (2)-(4) converges and diverges with the sign of (3)
flipped (a planted patch on a copy); picking and seeding; the FFT figures on known records."""
from __future__ import annotations

import json
import subprocess
import sys
import textwrap

import numpy as np
import pytest

import treecopy
from drsar.errors import DrsarError
from drsar.system import converter as cv, dac, fft, lms, model, spectrum, stats

NOISE = np.array([1.0e-3, 0.53e-3, 0.86e-3, 2.6e-3])


@pytest.fixture(scope="module")
def st(spec):
    return model.settings(spec, noise=NOISE)


def quiet(st, n_comp=None, of_step=None, offset=None):
    n = len(st.comp_names) if n_comp is None else n_comp
    return cv.Comparators(names=tuple(f"c{i}" for i in range(n)), sigma=np.zeros(n),
                          offset=np.zeros(n) if offset is None else np.asarray(offset, dtype=float),
                          of_step=st.of_step if of_step is None else np.asarray(of_step))


def test_errorless_conversion_ends_within_the_last_weight(st):
    die = model.die_at(st.nominal, st.nominal, st.corners[0])
    vref, G, W = die.vref, die.steps.G, die.steps.W
    rng = np.random.default_rng(1)
    x = rng.uniform(-1, 1, 20000) * vref * die.steps.range_top / G * 0.999
    D = cv.convert(cv.sample(x, die, rng, False), die, quiet(st), 0, rng, False)
    err = cv.digital(D, W) * vref / G - x
    assert np.max(np.abs(err)) <= W[-1] * vref / G * (1 + 1e-9)
    assert np.max(np.abs(err)) > 0.9 * W[-1] * vref / G          # the bound is reached, not loose


@pytest.mark.parametrize("k", [1, 4, 7, 9, 11, 12])
def test_margin_is_the_error_a_later_step_can_mend(st, k):
    """Step k decides wrong on a residue within m_k of its threshold: the conversion still ends within W_14;
    just past m_k it does not. Step k gets a comparator of its own whose offset forces the wrong decision."""
    die = model.die_at(st.nominal, st.nominal, st.corners[0])
    W, vref = die.steps.W, die.vref
    m = dac.margins(W)[k - 1]
    of_step = np.zeros(W.size, dtype=int)
    of_step[k - 1] = 1
    errs = {}
    for name, eps in (("inside", 0.999 * m), ("past", m + 0.02 * W[-2])):
        # an input whose residue before step k is +eps: the decisions before k all +1, then the offset
        r_before = W[:k - 1].sum() + eps
        x = np.array([r_before * vref / die.steps.G])
        comps = quiet(st, 2, of_step, offset=[0.0, 2 * (eps + W[-2]) * vref])
        D = cv.convert(cv.sample(x, die, None, False), die, comps, 0, None, False)
        assert D[0, k - 1] == -1 and np.all(D[0, :k - 1] == 1)
        errs[name] = abs(cv.digital(D, W)[0] - r_before)
    assert errs["inside"] <= W[-1] * (1 + 1e-9)
    assert errs["past"] > W[-1]


def ktc_runs(src_path: str | None = None) -> dict:
    """var of the ODC error and of the output, kT/C far above the smallest step, with and without it."""
    code = textwrap.dedent("""
        import json, numpy as np
        from drsar import spec
        from drsar.system import model, converter as cv
        st = model.settings(spec.load(), noise=np.zeros(4))
        die = model.die_at(st.nominal, st.nominal, st.corners[0])
        W, dn = model.planned_weights(st)
        comps = cv.Comparators(st.comp_names, np.zeros(4), np.zeros(4), st.of_step)
        big = 40 * die.steps.smallest * die.vref
        out = {}
        for name, s in (("quiet", 0.0), ("ktc", big)):
            d = cv.Die(die.pos, die.neg, die.steps, die.vref, s)
            rng = np.random.default_rng(3)
            x = 0.8 * die.vref * np.sin(2 * np.pi * rng.random(20000))
            Dp, Dm = cv.odc_pair(cv.sample(x, d, rng, s > 0), d, comps, rng, s > 0)
            e = cv.digital(Dp, W) - cv.digital(Dm, W) - 2 * dn
            y = cv.odc_output(Dp, Dm, W) - die.steps.G * x / (die.steps.smallest * die.vref)
            out[name] = {"var_e": float(np.var(e)), "var_y": float(np.var(y))}
        out["sigma_units"] = 40.0
        print(json.dumps(out))
    """)
    env = None
    if src_path:
        import os
        env = dict(os.environ, PYTHONPATH=src_path)
    cp = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=env, timeout=300)
    assert cp.returncode == 0, cp.stderr
    return json.loads(cp.stdout)


def ktc_shared(r: dict) -> bool:
    s2 = r["sigma_units"] ** 2
    same_e = abs(r["ktc"]["var_e"] - r["quiet"]["var_e"]) < 0.05 * s2
    out_has_it = abs(r["ktc"]["var_y"] - r["quiet"]["var_y"] - s2) < 0.05 * s2
    return same_e and out_has_it


def test_ktc_is_drawn_once_per_sample_and_shared():
    assert ktc_shared(ktc_runs())


def test_ktc_drawn_per_conversion_is_caught(tmp_path):
    tree = treecopy.patched_copy(tmp_path, "model_ktc_per_conversion.patch")
    assert not ktc_shared(ktc_runs(str(tree / "src")))


@pytest.mark.parametrize("sigma,offset", [(0.3e-3, 0.0), (1.0e-3, 0.4e-3), (2.6e-3, -1e-3)])
def test_comparator_noise_and_offset_are_what_they_say(st, sigma, offset):
    """A static residue at the comparator, decided many times: the fraction of ones is the normal CDF of
    (residue - offset) / sigma; a fit gives sigma and offset back (within their sampling error)."""
    from scipy.optimize import curve_fit
    from scipy.stats import norm
    die = model.die_at(st.nominal, st.nominal, st.corners[0])
    comps = cv.Comparators(("c",), np.array([sigma]), np.array([offset]), np.zeros(die.steps.W.size, dtype=int))
    rng = np.random.default_rng(4)
    levels = offset + sigma * np.linspace(-2.5, 2.5, 11)
    n = 4000
    frac = []
    for v in levels:
        r0 = np.full(n, v)
        D = cv.convert(r0, die, comps, 0, rng, True)
        frac.append(np.mean(D[:, 0] > 0))
    (mu, s), _ = curve_fit(lambda x, m, sd: norm.cdf((x - m) / sd), levels, frac, p0=[0.0, 1e-3])
    assert s == pytest.approx(sigma, rel=0.1)
    assert mu == pytest.approx(offset, abs=0.1 * sigma)


# --------------------------------------------------------------------------------------------- LMS
def lms_errors(st, mismatch: str, draws=range(3), src_path: str | None = None) -> list[list[float]]:
    """Max |weight - true weight| at each checkpoint, for draws without offsets or noise (units of the smallest
    step). Runs in a subprocess when src_path (a patched copy's src) is given."""
    code = textwrap.dedent(f"""
        import json, numpy as np
        from drsar import spec
        from drsar.system import model, converter as cv, lms
        st = model.settings(spec.load(), noise=np.zeros(4))
        out = []
        for i in {list(draws)!r}:
            rngs = model.seed_streams(5, "kit", i, 2)
            pos, neg = model.draw_sides(st, {mismatch!r}, rngs[0])
            die = model.die_at(pos, neg, st.corners[0])
            comps = cv.Comparators(st.comp_names, np.zeros(4), np.zeros(4), st.of_step)
            lp = model.prepare_loop(st, die, comps, rngs[1], False, "tt")
            Wn, dn = model.planned_weights(st)
            res = lms.run(lp.B[:, None, :], Wn[None, :], np.array([dn]), list(st.schedule), pinned=st.pinned,
                          checkpoints=16)
            Wt = model.true_weights(st, die)
            err = np.abs(res.history_W[:, 0, :-1] - Wt[:-1]).max(axis=1)
            out.append([float(e) if np.isfinite(e) else 1e300 for e in err] + [bool(res.diverged[0])])
        print(json.dumps(out))
    """)
    import os
    env = dict(os.environ, PYTHONPATH=src_path) if src_path else None
    cp = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=env, timeout=600)
    assert cp.returncode == 0, cp.stderr
    return json.loads(cp.stdout)


def converges(errs: list, fall: bool = True) -> bool:
    """Ends within 0.25 smallest steps of the true weights; with fall, from a start at least 20 times further off
    (the 5 % stress case: kit mismatch starts within a tenth of a step, where the loop can only stay)."""
    e = errs[:-1]
    ok = (not errs[-1]) and e[-1] < 0.25
    return ok and (not fall or (e[-1] < e[0] / 20 and e[len(e) // 2] < e[0]))


def diverges(errs: list) -> bool:
    e = [x for x in errs[:-1]]
    grows = e[-1] > 100 * e[0] and all(b >= a * 0.999 for a, b in zip(e[1:], e[2:]))
    return bool(errs[-1]) or grows


@pytest.mark.parametrize("mismatch", ["kit", "stress"])
def test_lms_converges_to_the_true_weights(st, mismatch):
    for errs in lms_errors(st, mismatch):
        assert converges(errs, fall=mismatch == "stress"), errs
        assert not diverges(errs), errs


def test_lms_sign_flipped_diverges(st, tmp_path):
    """drsar requirements, patches that must fail: flipping the sign of the weight update makes the loop diverge:
    the weight error grows with the update count (or the loop leaves every sane range)."""
    tree = treecopy.patched_copy(tmp_path, "lms_sign_flipped.patch")
    for errs in lms_errors(st, "stress", draws=range(2), src_path=str(tree / "src")):
        assert diverges(errs), errs
        assert not converges(errs), errs


def test_stability_bound_is_below_two(st):
    rng = np.random.default_rng(0)
    die = model.die_at(st.nominal, st.nominal, st.corners[0])
    lp = model.prepare_loop(st, die, quiet(st), rng, False, "tt")
    v = lms.stability(lp.B, st.schedule[0][0], st.pinned)
    assert 0 < v < 2


def test_lms_schedule_errors(spec):
    for bad in ([], [[0.1, 0.1]], [[0.1, -0.1, 10]], [[0.1, 0.1, 1.5]], "x"):
        with pytest.raises(DrsarError, match="lms_schedule"):
            lms.schedule_of({"lms_schedule": bad})


# --------------------------------------------------------------------------------------------- picking, seeds
@pytest.mark.parametrize("order", [1, -1])
def test_pick_least_and_greatest_in_both_orders(order):
    """stats.pick is every pick of the system model's reports and checks (fft's rows, distributions, LMS check;
    budget's corners and rows; the noise check's largest difference)."""
    assert fft.pick is stats.pick and fft.distribution is stats.distribution
    vals = [(10.6, {"draw": 0}), (10.4, {"draw": 1}), (10.9, {"draw": 2})][::order]
    assert fft.pick(vals, "min") == (10.4, {"draw": 1})
    assert fft.pick(vals, "max") == (10.9, {"draw": 2})
    d = fft.distribution(vals, "min")
    assert (d["min"], d["max"], d["worst"], d["worst_at"]) == (10.4, 10.9, 10.4, {"draw": 1})
    d = fft.distribution(vals, "max")
    assert (d["worst"], d["worst_at"]) == (10.9, {"draw": 2})


def test_same_seed_same_figures_any_worker_count(st):
    small = st.with_(schedule=((2 ** -5, 2 ** -5, 2048), (2 ** -7, 2 ** -7, 2048)), cal_updates=4096)
    a, _ = fft.run_mc(small, 2, 11, jobs=1)
    b, _ = fft.run_mc(small, 2, 11, jobs=2)
    c, _ = fft.run_mc(small, 2, 12, jobs=1)
    key = lambda L: [(r["mismatch"], r["draw"], r["corner"], r["noise"], r["modes"]["after"]["enob"]) for r in L]
    assert key(a) == key(b)
    assert key(a) != key(c)


# --------------------------------------------------------------------------------------------- spectrum
def test_prime_bin_near_1mhz():
    assert spectrum.prime_bin(1e6, 10e6, 512) == 53
    assert spectrum.is_prime(53) and not spectrum.is_prime(51)
    with pytest.raises(DrsarError):
        spectrum.prime_bin(6e6, 10e6, 512)


def test_metrics_of_a_known_record():
    n, k, a = 512, 53, 1.0
    rng = np.random.default_rng(7)
    noise = rng.standard_normal(n)
    noise -= noise.mean()
    y = spectrum.sine(n, k, a) + 1e-3 * noise / noise.std()
    m = spectrum.metrics(y, k)
    assert m["sndr_db"] == pytest.approx(10 * np.log10((a ** 2 / 2) / 1e-6), abs=0.05)
    assert m["enob"] == pytest.approx((m["sndr_db"] - 1.76) / 6.02)
    h3 = 1e-3           # a third harmonic far above a small noise floor: THD and SFDR are its level
    y = spectrum.sine(n, k, a) + h3 * np.sin(2 * np.pi * 3 * k * np.arange(n) / n) + 1e-6 * noise / noise.std()
    m = spectrum.metrics(y, k)
    assert m["thd_db"] == pytest.approx(20 * np.log10(h3 / a), abs=0.05)
    assert m["sfdr_db"] == pytest.approx(20 * np.log10(a / h3), abs=0.05)
    assert m["spur_bin"] == min((3 * k) % n, n - (3 * k) % n)


@pytest.mark.parametrize("bad", [np.ones(511), np.full(512, np.nan), np.ones((2, 256))])
def test_metrics_refuse_a_bad_record(bad):
    with pytest.raises(DrsarError):
        spectrum.metrics(bad, 53)
