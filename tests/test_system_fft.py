"""drsar fft: the binding rows' model figures (the least over draws and corners), the checks that gate its exit code
(sine fit, LMS, noise, rows), each with a case just past its limit where one item fails while the rest pass, the
command line's errors, and a short run end to end (JSON, exit code, seeds)."""
from __future__ import annotations

import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from drsar import spec as specmod
from drsar.errors import DrsarError
from drsar.system import fft, model, noisecheck, sinefit

ROOT = Path(__file__).resolve().parent.parent


def loop(draw, corner, noise="on", mismatch="kit", enob=11.0, sfdr=85.0, fit_diff=0.0, fit_fig="sndr_db",
         diverged=False, stab=0.1):
    figs = {"enob": enob, "sndr_db": enob * 6.02 + 1.76, "sfdr_db": sfdr, "thd_db": -90.0}
    figs |= {fit: figs[fig] + (fit_diff if fig == fit_fig else 0.0) for fig, fit in fft.FIT_PAIRS}
    modes = None if diverged else {m: dict(figs) for m in model.MODES}
    return {"draw": draw, "corner": corner, "noise": noise, "mismatch": mismatch, "modes": modes,
            "diverged": diverged, "weight_error": 0.1, "stability": stab, "delta": 16.0}


def loops_all(**one):
    """Two draws x three corners x noise off/on x kit/stress, every figure clean; `one` changes kit draw 1 at ss,
    noise on."""
    out = []
    for mis in model.MISMATCH:
        for d in range(2):
            for c in ("tt", "ss", "ff"):
                for nz in model.NOISE:
                    kw = one if (mis, d, c, nz) == ("kit", 1, "ss", "on") else {}
                    out.append(loop(d, c, nz, mis, **kw))
    return out


# --------------------------------------------------------------------------------------------- rows
@pytest.mark.parametrize("row,fig,limit", [("enob", "enob", 10.5), ("sfdr", "sfdr", 75.0)])
def test_row_one_item_just_past_fails_the_rest_pass(spec, row, fig, limit):
    assert spec["rows"][row]["limit"] == limit
    for value, verdict in ((limit - 1e-6, "fail"), (limit, "pass"), (limit + 1e-6, "pass")):
        rows = fft.row_figures(spec, loops_all(**{fig: value}), 2)
        r = rows[row]
        assert r["verdict"] == verdict, (value, r)
        assert r["value"] == value and r["at"] == {"draw": 1, "corner": "ss"}
        assert "behavioural, not extracted" in r["text"]


def test_row_least_is_picked_in_both_orders(spec):
    a = loops_all(enob=10.6)
    a[0]["modes"]["after"]["enob"] = 10.55          # kit draw 0 tt noise off: not a row loop (noise off)
    for L in (a, list(reversed(a))):
        r = fft.row_figures(spec, L, 2)["enob"]
        assert r["value"] == 10.6 and r["at"] == {"draw": 1, "corner": "ss"}


def test_row_with_a_diverged_loop_is_not_measured(spec):
    r = fft.row_figures(spec, loops_all(diverged=True), 2)["enob"]
    assert r["verdict"] == "fail" and r["value"] is None and "diverged" in r["reason"]


def test_stretch_row_is_reported(spec):
    r = fft.row_figures(spec, loops_all(), 2)["enob_stretch"]
    assert r["kind"] == "stretch" and r["limit"] == 11.5 and r["verdict"] == "fail"


# --------------------------------------------------------------------------------------------- checks
@pytest.mark.parametrize("fig", ["sndr_db", "sfdr_db", "thd_db"])
def test_sine_fit_check_just_past_its_tolerance(fig):
    tol = sinefit.SINAD_TOLERANCE_DB
    for diff, verdict in ((tol + 1e-6, "fail"), (-(tol + 1e-6), "fail"), (tol, "pass"), (-tol, "pass")):
        c = fft.sine_fit_check(loops_all(fit_diff=diff, fit_fig=fig))
        assert c["verdict"] == verdict, diff
        assert c["at"][fig]["draw"] == 1 and c["at"][fig]["corner"] == "ss"
    assert fft.sine_fit_check([loop(0, "tt", diverged=True)])["verdict"] == "fail"


def test_lms_check_one_loop_diverged_or_unstable():
    assert fft.lms_check(loops_all())["verdict"] == "pass"
    c = fft.lms_check(loops_all(diverged=True))
    assert c["verdict"] == "fail" and c["diverged"] == 1
    assert fft.lms_check(loops_all(stab=2.0))["verdict"] == "fail"
    assert fft.lms_check(loops_all(stab=1.999))["verdict"] == "pass"


def test_noise_check_just_past_its_tolerance(monkeypatch, spec):
    """noisecheck.run judges every corner and case: one case just past the tolerance fails it."""
    st = model.settings(spec)
    base = noisecheck.run(st)
    assert base["verdict"] == "pass", base["detail"]
    real = noisecheck.at_corner
    for shift, verdict in ((noisecheck.TOL_DB + 0.01, "fail"), (-(noisecheck.TOL_DB + 0.01), "fail")):
        def shifted(st_, corner, rng, _shift=shift):
            r = real(st_, corner, rng)
            if corner.name == "ff":
                cs = r["cases"]["all"]
                cs["diff_db"] = _shift
            return r
        monkeypatch.setattr(noisecheck, "at_corner", shifted)
        r = noisecheck.run(st)
        assert r["verdict"] == verdict and r["worst"] == {"diff_db": abs(shift), "corner": "ff", "case": "all"}
    monkeypatch.setattr(noisecheck, "at_corner", real)


@pytest.mark.parametrize("fault", ["one_conversion", "power_halved"])
def test_noise_check_catches_a_factor_of_two(monkeypatch, spec, fault):
    """The check's own sensitivity: the ODC output taken from one conversion instead of the mean of two (twice
    the comparator noise power), or the FFT's one-sided power without its factor 2 (half the noise power against
    the sine's own power), each moves the FFT's SNDR about 3 dB from the prediction."""
    from drsar.system import converter as cv, spectrum
    st = model.settings(spec)
    if fault == "one_conversion":
        monkeypatch.setattr(cv, "odc_output", lambda Dp, Dm, W: cv.digital(Dp, W))
    else:
        real = spectrum.bin_powers
        monkeypatch.setattr(spectrum, "bin_powers", lambda y: real(y) / 2)
    r = noisecheck.run(st)
    assert r["verdict"] == "fail", r["detail"]
    assert r["worst"]["diff_db"] > 2.0


# --------------------------------------------------------------------------------------------- end to end
def run_cli(*args, build: Path, timeout=900):
    env = dict(os.environ, DRSAR_BUILD=str(build), DRSAR_ROOT=str(ROOT))
    return subprocess.run([sys.executable, "-m", "drsar.cli", *args], env=env, capture_output=True, text=True,
                          timeout=timeout, stdin=subprocess.DEVNULL, cwd=ROOT)


def test_extracted_is_a_clear_error(tmp_path):
    cp = run_cli("fft", "--extracted", build=tmp_path)
    assert cp.returncode == 2
    lines = cp.stderr.strip().splitlines()
    assert len(lines) == 1 and "DAC layout is not built" in lines[0]


@pytest.mark.parametrize("args,words", [(["fft", "--mc", "0"], "at least 1"), (["fft", "--mc", "x"], "invalid int")])
def test_bad_arguments_exit_2(tmp_path, args, words):
    cp = run_cli(*args, build=tmp_path)
    assert cp.returncode == 2 and words in cp.stderr


def test_short_run_end_to_end_and_seeded(tmp_path):
    runs = []
    for i in range(2):
        b = tmp_path / f"b{i}"
        cp = run_cli("fft", "--mc", "2", "--seed", "5", "--no-plots", "-j", str(1 + i), build=b)
        assert cp.returncode == 0, cp.stdout[-3000:] + cp.stderr
        assert "draw 4/4 done" in cp.stdout
        runs.append(json.loads((b / "system" / "fft.json").read_text()))
    a, b = runs
    assert a["command"] == "drsar fft --mc 2 --seed 5"
    assert a["rows"] == b["rows"] and a["summary"] == b["summary"]
    assert {c: a["checks"][c]["verdict"] for c in a["checks"]} == dict.fromkeys(("sine_fit", "lms", "noise", "rows"),
                                                                               "pass")
    assert a["settings"]["noise_V"] == [specmod.load()["budgets"]["comparators"][c]["noise"]["limit"]
                                        for c in a["settings"]["comparators"]]
    assert len(a["loops"]) == 2 * 2 * 3 * 2


def test_spec_without_budgets_is_a_clear_error(tmp_path, spec):
    bad = copy.deepcopy(spec)
    del bad["budgets"]["comparators"]["comp2"]["noise"]
    with pytest.raises(DrsarError, match="budgets.comparators.comp2.noise has no limit"):
        model.settings(bad)
