"""drsar.system.report: the plots and the datasheet of drsar fft.

One draw of each mismatch case is run by the model itself (drsar.system.model.run_draw, every sign-off corner,
noise off and on) with a short LMS schedule (512 updates) and noise inputs given here, so that no [budgets] is
needed; the report around it (rows, checks, summary, sweep) is built in this file. DRSAR_BUILD and DRSAR_ROOT
point at tmp folders: the checkout's docs/ and build/ are never written. Checked: every plot is a PNG below
100 kB, the same data gives the same bytes, the datasheet names the command, the commit, every row, every check,
every plot and says "behavioural, not extracted"; a missing plan.json, sweep and [budgets], a garbled plan.json,
a malformed sweep and a diverged draw-0 loop each give their line in the datasheet instead of a crash.
"""
from __future__ import annotations

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from drsar import spec as specmod
from drsar.system import model, report

NOISE = np.array([4e-4, 4e-4, 1e-3, 2e-3])        # V, comp1..comp4: test inputs, not limits
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
PLOTS = report.PLOT_NAMES
COMMAND = "drsar fft --mc 1 --seed 11"
COMMIT = "0123456789ab+dirty"
HEAVY = ("records", "history_n", "history_error", "weights", "true_weights")
FIGS = ("enob", "sndr_db", "sfdr_db", "thd_db")


@pytest.fixture(scope="module")
def spec() -> dict:
    s = copy.deepcopy(specmod.load())
    s.pop("budgets", None)
    return s


@pytest.fixture(scope="module")
def st(spec) -> model.Settings:
    return model.settings(spec, noise=NOISE).with_(schedule=((2 ** -5, 2 ** -5, 512),), cal_updates=512)


@pytest.fixture(scope="module")
def run(st) -> tuple[list[dict], dict]:
    """The loops of draw 0 of both mismatch cases (without their records) and the kept loops."""
    loops, kept = [], {}
    for mis in model.MISMATCH:
        for r in model.run_draw(st, mis, 0, 11, keep=True):
            kept[(mis, r["corner"], r["noise"])] = r
            loops.append({k: v for k, v in r.items() if k not in HEAVY})
    return loops, kept


def _summary(loops: list[dict]) -> dict:
    out: dict = {}
    for lp in loops:
        for mode, f in lp["modes"].items():
            d = out.setdefault(lp["mismatch"], {}).setdefault(mode, {}).setdefault(lp["noise"], {})
            for fig in FIGS:
                d.setdefault(fig, []).append(f[fig])
    for mis in out.values():
        for mode in mis.values():
            for noise, figs in mode.items():
                for fig, v in figs.items():
                    x = np.array(v)
                    figs[fig] = {"n": x.size, "min": x.min(), "p5": np.percentile(x, 5), "median": np.median(x),
                                 "max": x.max()}
    return out


def _rows(spec: dict, loops: list[dict]) -> dict:
    sel = [lp for lp in loops if lp["mismatch"] == "kit" and lp["noise"] == "on"]
    rows = {}
    for name, fig in (("enob", "enob"), ("sfdr", "sfdr_db"), ("enob_stretch", "enob")):
        r = spec["rows"][name]
        lp = min(sel, key=lambda lp: lp["modes"]["after"][fig])
        v = lp["modes"]["after"][fig]
        rows[name] = {"ref": f"rows.{name}", "kind": r["kind"], "limit": r["limit"], "sense": r["sense"],
                      "unit": r["unit"], "value": v, "at": {"draw": 0, "corner": lp["corner"]},
                      "verdict": "pass" if v >= r["limit"] else "fail",
                      "text": f"behavioural, not extracted: least over 1 kit-mismatch draw: {v:.2f}"}
    return rows


def _sweep(st: model.Settings) -> dict:
    sig = np.array([1e-4, 3e-4, 1e-3, 3e-3])
    return {"corner": "ss", "mismatch": "kit", "draws": [0, 1],
            "comparators": {n: {"limit_V": float(lim), "sigma_V": sig.tolist(),
                                "enob_min": (11.2 - 0.5 * np.log2(1 + (sig / lim) ** 2)).tolist()}
                            for n, lim in zip(st.comp_names, NOISE)}}


@pytest.fixture()
def data(spec, st, run) -> dict:
    loops, kept = run
    rep = {"command": COMMAND, "commit": COMMIT, "spec_sha256": "ab" * 32, "settings": {"draws": 1, "seed": 11},
           "rows": _rows(spec, loops),
           "checks": {"sine_fit": {"verdict": "pass", "detail": "sine fit detail text"},
                      "lms": {"verdict": "pass", "detail": "lms detail text"},
                      "noise": {"verdict": "fail", "detail": "noise detail text"},
                      "rows": {"verdict": "pass", "detail": "rows detail text"}},
           "summary": _summary(loops), "loops": loops, "sweep": _sweep(st), "verdict": "fail"}
    return {"spec": spec, "report": rep, "kept": dict(kept), "st": st}


@pytest.fixture()
def dirs(tmp_path, monkeypatch) -> tuple[Path, Path]:
    build, root = tmp_path / "build", tmp_path / "root"
    monkeypatch.setenv("DRSAR_BUILD", str(build))
    monkeypatch.setenv("DRSAR_ROOT", str(root))
    return build / "system", root / "docs"


def _write(d: dict) -> list[Path]:
    return report.write(d["spec"], d["report"], d["kept"], d["st"])


def _md(docs: Path) -> str:
    return (docs / "system.md").read_text()


# ------------------------------------------------------------------------------------------ plots
def test_every_plot_is_a_small_png_and_copied(data, dirs):
    out, docs = dirs
    files = _write(data)
    for name in PLOTS:
        png, copy_ = out / f"{name}.png", docs / "system" / f"{name}.png"
        assert png in files and copy_ in files
        b = png.read_bytes()
        assert b.startswith(PNG_MAGIC), name
        assert len(b) < 100_000, f"{name}: {len(b)} bytes"
        assert copy_.read_bytes() == b
    assert docs / "system.md" in files
    assert all(Path(f).is_relative_to(out.parent.parent) for f in files)   # the tmp folders only


def test_same_data_same_bytes(data, dirs):
    out, docs = dirs
    first = {f: f.read_bytes() for f in _write(data)}
    second = {f: f.read_bytes() for f in _write(data)}
    assert first.keys() == second.keys()
    for f in first:
        assert first[f] == second[f], f"{f.name} differs between two writes of the same data"


def test_signal_bin_reads_the_test_amplitude_and_scale_is_dbfs(st):
    """A second sine at half the amplitude reads 6.02 dB lower: the scale is power, referred to the signal."""
    y = report.spectrum.sine(st.n, st.k, 1000.0) + report.spectrum.sine(st.n, 101, 500.0) + 1e-3 * np.cos(
        np.arange(st.n) * 1.3)
    f, db = report.spectrum_dbfs(y, st)
    assert db[st.k - 1] == pytest.approx(20 * np.log10(st.amplitude), abs=1e-9)
    assert db[101 - 1] - db[st.k - 1] == pytest.approx(-20 * np.log10(2), abs=1e-6)
    assert f[st.k - 1] == pytest.approx(st.fin / 1e6)


# ------------------------------------------------------------------------------------------ datasheet
def test_datasheet_names_command_commit_rows_checks_plots(data, dirs):
    _, docs = dirs
    _write(data)
    md = _md(docs)
    assert f"Written by `{COMMAND}` at commit {COMMIT}" in md
    assert "behavioural, not extracted" in md
    assert "no figure on this page is a sign-off of the extracted converter" in md
    for name, r in data["report"]["rows"].items():
        assert f"| {name} | {r['kind']} |" in md
        assert f"{r['value']:.2f} bit" in md or f"{r['value']:.1f} dB" in md
    for name, c in data["report"]["checks"].items():
        assert f"| {name} | {c['verdict'].upper()} | {c['detail']} |" in md
    for name in PLOTS:
        assert f"](system/{name}.png)" in md
    for mis in ("kit mismatch", "stress mismatch"):
        assert f"### {mis}" in md
    assert "| after | on | 3 |" in md                  # one draw x three corners
    assert "waits for the DAC layout" in md or "wait for the DAC layout" in md
    assert "major-carry codes at transistor level" in md


def test_missing_plan_sweep_and_budgets_are_said(data, dirs):
    out, docs = dirs
    out.mkdir(parents=True)
    (docs / "system").mkdir(parents=True)
    for stale in (out / "enob_vs_noise.png", docs / "system" / "enob_vs_noise.png"):
        stale.write_bytes(PNG_MAGIC)
    data["report"].pop("sweep")
    assert "budgets" not in data["spec"]
    files = _write(data)
    md = _md(docs)
    assert "not run: build/system/plan.json is absent (run drsar plan)" in md
    assert "enob_vs_noise.png: not made: the report has no noise sweep" in md
    assert "absent: the specification has no [budgets] limits" in md
    assert "](system/enob_vs_noise.png)" not in md
    assert not (out / "enob_vs_noise.png").exists() and not (docs / "system" / "enob_vs_noise.png").exists()
    assert len([f for f in files if f.suffix == ".png"]) == 2 * (len(PLOTS) - 1)


def test_plan_and_budgets_are_printed_and_missing_keys_not_given(data, dirs):
    out, docs = dirs
    out.mkdir(parents=True)
    plan = {"full_scale": {"fs_V": 3.6, "lsb_V": 3.6 / 4096}, "perturbation": {"units": 12.25},
            "steps": [{"step": 1, "bit": 13, "comparator": "comp4", "capacitor": "C_MSB6", "w_units": 2048.5,
                       "w_lsb12": 1024.25, "margin_units": 17.25, "margin_mV": 8.5},
                      {"step": 2, "bit": 12, "comparator": "comp4", "capacitor": "C_MSB5"}]}
    (out / "plan.json").write_text(json.dumps(plan))
    data["spec"] = copy.deepcopy(data["spec"])
    data["spec"]["budgets"] = {"comparators": {"comp1": {"noise": {
        "limit": 3.5e-4, "sense": "max", "unit": "V", "derivation": "the ENOB row, split by step",
        "source": "system model"}}}}
    _write(data)
    md = _md(docs)
    assert "- full scale, differential peak-to-peak, input-referred: 3.6 V" in md
    assert "- 12-bit LSB, input-referred: 878.9 uV" in md
    assert "- perturbation (C_P), smallest steps: 12.25" in md
    assert "- kT/C at the nominal corner, input-referred: not given" in md
    assert "| 1 | 13 | comp4 | C_MSB6 | 2048 | 1024 | 17.25 | 8.5 mV |" in md
    assert "| 2 | 12 | comp4 | C_MSB5 | not given | not given | not given | not given |" in md
    assert ("- budgets.comparators.comp1.noise: <= 350.0 uV. Derivation: the ENOB row, split by step. "
            "Source: system model.") in md


@pytest.mark.parametrize("text", ["{not json", "[1, 2]"])
def test_garbled_plan_is_said_not_crashed(data, dirs, text):
    out, docs = dirs
    out.mkdir(parents=True)
    (out / "plan.json").write_text(text)
    _write(data)
    assert "not shown: build/system/plan.json" in _md(docs)


def test_malformed_sweep_is_said(data, dirs):
    _, docs = dirs
    data["report"]["sweep"]["comparators"]["comp2"]["enob_min"].pop()
    _write(data)
    assert ("enob_vs_noise.png: not made: sweep.comparators.comp2: sigma_V and enob_min are not equal-length"
            in _md(docs))


def test_diverged_draw0_loop_is_said(data, dirs):
    """A kept loop without records (its LMS diverged) is not plotted; the histogram counts the loop apart."""
    _, docs = dirs
    lp = dict(data["kept"][("kit", "ss", "on")])
    lp.pop("records")
    data["kept"][("kit", "ss", "on")] = lp
    rep = data["report"]
    rep["loops"] = [dict(x) for x in rep["loops"]]
    gone = next(x for x in rep["loops"] if (x["mismatch"], x["corner"], x["noise"]) == ("kit", "ff", "on"))
    gone["modes"] = None
    _write(data)
    md = _md(docs)
    assert "spectrum_kit.png: not made: draw 0 of the kit case at ss, noise on, has no record" in md
    assert "1 diverged loop(s) not drawn" in md


def test_corner_falls_back_to_the_first(st, run):
    _, kept = run
    no_ss = {k: v for k, v in kept.items() if k[1] != "ss"}
    assert report._corner_for(kept, "kit", "on", "ss", st) == "ss"
    assert report._corner_for(no_ss, "kit", "on", "ss", st) == st.corners[0].name
    assert report._corner_for(kept, "kit", "on", "no_such_corner", st) == st.corners[0].name
    with pytest.raises(report.Skipped):
        report._corner_for({}, "kit", "on", "ss", st)


# ------------------------------------------------------------------------------------------ helpers
def test_number_formats():
    assert report.fmt(10.926, "bit") == "10.93 bit"
    assert report.fmt(83.54, "dB") == "83.5 dB"
    assert report.fmt(4e-4, "V") == "400.0 uV"
    assert report.fmt(2.5e-2, "V") == "25.00 mV"
    assert report.fmt(1.8, "V") == "1.8 V"
    assert report.fmt(None, "V") == "not given"
    assert report.fmt(True, "V") == "True"


def test_budget_walk_finds_every_limit_in_order():
    tree = {"comparators": {"comp2": {"noise": {"limit": 2.0}}, "comp1": {"noise": {"limit": 1.0},
                                                                            "note": "text"}},
            "dac": {"mismatch": {"limit": 3.0, "derivation": "d"}}}
    got = [(n, b["limit"]) for n, b in report.budget_limits(tree)]
    assert got == [("budgets.comparators.comp2.noise", 2.0), ("budgets.comparators.comp1.noise", 1.0),
                   ("budgets.dac.mismatch", 3.0)]
    assert report.budget_limits(None) == [] and report.budget_limits({}) == []
