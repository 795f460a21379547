"""drsar plan (drsar.system.plan) on the real spec/drsar.toml and on edited copies of it.

The planned array's weights are held against Nunes equations (9)-(11) computed here from Table II's capacitors
typed as literals, with the C_B C_P term in the denominator; the kT/C floor against Nunes Table III's sampling
noise (39.2 uV) and against kT/C_eff with C_eff the MSB net's capacitance written out here. C_B halved must give
exit 1 and one gap line per gap step, directly and through `python -m drsar.cli plan <path>`. The gap gate is
tested on weight lists built here from chosen margins: a gap early and late, exactly zero early and late, just
past and just inside the tolerance, and two gaps at once. Malformed specs end as one DrsarError line (exit 2
through the command line). plan.json is compared with the printed table and lines."""
from __future__ import annotations

import copy
import hashlib
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from drsar import spec as specmod
from drsar.errors import DrsarError
from drsar.system import dac, plan
from test_spec import run_cli

SPEC = Path(__file__).resolve().parent.parent / "spec" / "drsar.toml"

# Nunes Table II (fF), typed here
C_LSB = [60.0, 60.0, 111.6, 207.6, 385.8, 718.2, 1335.6]
C_MSB = [60.0, 111.6, 207.6, 385.8, 718.2, 1335.6, 2484.6]
CB, CP = 94.8, 960.0
K_B = 1.380649e-23


def closed_form(cb: float = CB, cp: float = CP) -> tuple[np.ndarray, float]:
    """Step weights W_1..W_14 and w_P for C_P in the LSB array: Nunes (9)-(11) with C_B C_P in the
    denominator. Steps switch C_MSB6..C_MSB0, then C_LSB6..C_LSB1; W_14 = W_13 / 2."""
    cl, cm = sum(C_LSB), sum(C_MSB)
    d = cb * cl + cb * cm + cl * cm + cm * cp + cb * cp
    w_msb = [c * (cb + cl + cp) / d for c in C_MSB]
    w_lsb = [c * cb / d for c in C_LSB]
    W = w_msb[::-1] + w_lsb[:0:-1]
    return np.array(W + [W[-1] / 2]), cp * cb / d


def margins_of(W: np.ndarray) -> list[float]:
    """m_k = sum(W_j, j = k+1..13) + W_13 - W_k, written out."""
    return [sum(W[k + 1:13]) + W[12] - W[k] for k in range(13)]


def c_eff_fF() -> float:
    """The MSB net's capacitance with the LSB net behind C_B (series), no parasitics."""
    lsb = sum(C_LSB) + CP
    return sum(C_MSB) + CB * lsb / (CB + lsb)


def _sub(text: str, pattern: str, repl: str) -> str:
    new, n = re.subn(pattern, repl, text, count=1, flags=re.M)
    assert n == 1, pattern
    return new


@pytest.fixture(scope="module")
def spec() -> dict:
    return specmod.load(SPEC)


@pytest.fixture
def build(tmp_path, monkeypatch) -> Path:
    b = tmp_path / "build"
    monkeypatch.setenv("DRSAR_BUILD", str(b))
    return b


@pytest.fixture
def planned(spec, build, capsys) -> tuple[int, str, dict]:
    rc = plan.main(spec, str(SPEC))
    out = capsys.readouterr().out
    return rc, out, json.loads((build / "system" / "plan.json").read_text())


def halved_cb(tmp_path: Path) -> Path:
    p = tmp_path / "cb_halved.toml"
    p.write_text(_sub(SPEC.read_text(), r"^cb_fF = 94\.8$", f"cb_fF = {CB / 2}"))
    return p


# ------------------------------------------------------------------------------------------ the planned array
def test_planned_array_passes(planned):
    rc, out, rep = planned
    assert rc == 0 and rep["verdict"] == "pass" and rep["gaps"] == []
    assert "gap at step" not in out and "verdict: PASS" in out


def test_perturbation_is_16_smallest_steps(planned):
    p = planned[2]["perturbation"]
    assert p["units"] == pytest.approx(16.0, abs=1e-9)
    assert p["odc_difference_lsb12"] == pytest.approx(2 * p["lsb12"], rel=1e-12)


def test_weights_are_nunes_9_to_11_with_the_cb_cp_term(planned):
    W, wp = closed_form()
    rows = planned[2]["steps"]
    assert len(rows) == 14
    got = np.array([r["w_top"] for r in rows])
    assert got == pytest.approx(W, rel=1e-9)
    assert [r["w_units"] for r in rows] == pytest.approx(list(W / W[12]), abs=1e-9)
    assert planned[2]["perturbation"]["w_top"] == pytest.approx(wp, rel=1e-9)
    assert [r["capacitor"] for r in rows] == [f"C_MSB{i}" for i in range(6, -1, -1)] + \
        [f"C_LSB{i}" for i in range(6, 0, -1)] + ["none"]
    assert [r["c_fF"] for r in rows] == C_MSB[::-1] + C_LSB[:0:-1] + [None]


def test_bits_and_comparators(planned):
    rows = planned[2]["steps"]
    assert [r["bit"] for r in rows] == list(range(13, -1, -1))
    assert [r["comparator"] for r in rows] == ["comp4"] * 6 + ["comp3"] * 3 + ["comp2"] * 3 + ["comp1"] * 2


def test_gain_full_scale_and_lsb(planned):
    _, wp = closed_form()
    rep = planned[2]
    assert rep["gain"]["G"] == pytest.approx(1 - wp, rel=1e-12)
    assert rep["gain"]["parasitics_fF"] == {"top_msb": 0.0, "top_lsb": 0.0, "bridge": 0.0}
    assert rep["vref"] == 1.8 and rep["corner"] == "tt"
    assert rep["full_scale"]["fs_V"] == pytest.approx(3.6, abs=1e-9)
    assert rep["full_scale"]["lsb_V"] == pytest.approx(3.6 / 4096, rel=1e-9)


def test_ktc_floor(planned):
    """Nunes Table III (ADC noise budget): sampling noise 39.2 uV."""
    k = {e["corner"]: e for e in planned[2]["ktc"]}
    assert list(k) == ["tt", "ss"]
    tt, ss = k["tt"], k["ss"]
    assert tt["uV_top"] == pytest.approx(39.19, abs=0.1)
    assert tt["c_eff_fF"] == pytest.approx(c_eff_fF(), rel=1e-9)
    for e, temp, vdd in ((tt, 27.0, 1.8), (ss, 85.0, 1.62)):
        top = math.sqrt(2 * K_B * (temp + 273.15) / (c_eff_fF() * 1e-15))
        assert (e["temp_C"], e["vref"]) == (temp, vdd)
        assert e["uV_top"] == pytest.approx(top * 1e6, rel=1e-9)
        g = planned[2]["gain"]["G"]
        assert e["uV_in"] == pytest.approx(top / g * 1e6, rel=1e-9)
        snr = 20 * math.log10(2 * vdd / 2 / math.sqrt(2) / (top / g))
        assert e["snr_db"] == pytest.approx(snr, rel=1e-9)
        assert e["enob_ceiling"] == pytest.approx((snr - 1.76) / 6.02, rel=1e-9)


def test_margins(planned):
    rows = planned[2]["steps"]
    W, _ = closed_form()
    m = [r["margin_units"] for r in rows[:13]]
    assert m == pytest.approx([x / W[12] for x in margins_of(W)], abs=1e-9)
    assert all(x >= 0 for x in m)
    assert m[12] == pytest.approx(0.0, abs=1e-9)
    assert m[11] == pytest.approx(0.14, abs=1e-9)
    assert rows[13]["margin_units"] is None and rows[13]["radix_next"] is None
    assert planned[2]["least_margin"]["step"] == 13


def test_report_header_and_mapping(planned, spec):
    rc, out, rep = planned
    assert rep["command"] == f"drsar plan {SPEC}"
    assert rep["spec_sha256"] == hashlib.sha256(SPEC.read_bytes()).hexdigest()
    assert rep["commit"]
    src = spec["dac"]["switching"]["source"]
    assert rep["mapping"]["source"] == src and f"source: {src}" in out
    assert rep["mapping"]["switch_order"] == spec["dac"]["switching"]["switch_order"]
    assert "before any capacitor switches" in out and "decision 14 switches nothing" in out
    assert "C_LSB0 terminates the LSB array" in out
    assert "zero until extraction" in out


# ------------------------------------------------------------------------------------------ plan.json = printed
def _close(printed: str, value: float) -> bool:
    """The printed number is the value rounded to the digits printed."""
    dec = len(printed.split(".")[1]) if "." in printed else 0
    return abs(float(printed) - value) <= 0.5 * 10 ** -dec + 1e-12


KEYS = ["step", "bit", "comparator", "capacitor", "c_fF", "w_top", "w_top_mV", "w_in", "w_in_mV", "w_units",
        "w_lsb12", "radix_next", "margin_units", "margin_lsb12", "margin_mV"]


def test_json_holds_the_printed_table(planned):
    _, out, rep = planned
    printed = {}
    for line in out.splitlines():
        tok = line.split()
        if len(tok) == len(KEYS) and tok[0].isdigit():
            printed[int(tok[0])] = tok
    assert sorted(printed) == list(range(1, 14))   # step 14 has a blank radix: fewer fields
    for k in (1, 7, 12, 13):
        row = rep["steps"][k - 1]
        for key, tok in zip(KEYS, printed[k]):
            if isinstance(row[key], str):
                assert tok == row[key], (k, key)
            else:
                assert _close(tok, row[key]), (k, key, tok, row[key])
    last = next(line.split() for line in out.splitlines() if line.split()[:4] == ["14", "0", "comp1", "none"])
    assert last[4] == "-" and _close(last[5], rep["steps"][13]["w_top"]) and last[-3:] == ["-", "-", "-"]


def test_json_holds_the_printed_lines(planned):
    _, out, rep = planned
    p = rep["perturbation"]
    pl = next(line for line in out.splitlines() if line.startswith("perturbation:"))
    nums = re.findall(r"= (-?\d+\.\d+) (V_REF|smallest steps|LSB|mV at the comparator|mV input-referred)", pl)
    want = {"V_REF": p["w_top"], "smallest steps": p["units"], "LSB": p["lsb12"],
            "mV at the comparator": p["mV_top"], "mV input-referred": p["mV_in"]}
    assert {u for _, u in nums} == set(want)
    for tok, unit in nums:
        assert _close(tok, want[unit]), unit
    assert _close(re.search(r"differ by (\d+\.\d+) LSB", pl).group(1), p["odc_difference_lsb12"])
    for e in rep["ktc"]:
        kl = next(line for line in out.splitlines() if line.startswith(f"kT/C at {e['corner']} "))
        m = re.search(r"(\d+\.\d+) uV rms differential at the comparator = (\d+\.\d+) uV input-referred, "
                      r"C_eff (\d+\.\d+) fF; .*SNR (\d+\.\d+) dB, ENOB ceiling (\d+\.\d+) bit", kl)
        for tok, key in zip(m.groups(), ("uV_top", "uV_in", "c_eff_fF", "snr_db", "enob_ceiling")):
            assert _close(tok, e[key]), key
    fl = next(line for line in out.splitlines() if line.startswith("full scale:"))
    assert _close(re.search(r"FS = (\d+\.\d+) V", fl).group(1), rep["full_scale"]["fs_V"])
    assert _close(re.search(r"= (\d+\.\d+) V input-referred", fl).group(1), rep["full_scale"]["lsb_V"])
    gl = next(line for line in out.splitlines() if line.startswith("input gain:"))
    assert _close(re.search(r"G = (\d+\.\d+)", gl).group(1), rep["gain"]["G"])


# ------------------------------------------------------------------------------------------ C_B halved
def _gap_steps_closed_form() -> list[int]:
    W, _ = closed_form(cb=CB / 2)
    return [k + 1 for k, m in enumerate(margins_of(W)) if m < 0]


def _check_gap_lines(out: str, rep: dict | None = None) -> None:
    want = _gap_steps_closed_form()
    assert 7 in want
    lines = [line for line in out.splitlines() if line.startswith("gap at step")]
    assert [int(re.match(r"gap at step (\d+) ", line).group(1)) for line in lines] == want
    assert any(line.startswith("gap at step 7 (bit 7, C_MSB0): m_7 = -") and
               line.endswith("mV at the comparator input") for line in lines)
    if rep is not None:
        assert [g["step"] for g in rep["gaps"]] == want and rep["verdict"] == "fail"
        for line, g in zip(lines, rep["gaps"]):
            assert line == plan.gap_line(g)
            nums = re.findall(r"= (-?\d+\.\d+) ", line)
            for tok, key in zip(nums, ("margin_units", "margin_lsb12", "margin_mV")):
                assert _close(tok, g[key]), key


def test_cb_halved_gives_gaps(tmp_path, build, capsys):
    p = halved_cb(tmp_path)
    rc = plan.main(specmod.load(p), str(p))
    out = capsys.readouterr().out
    assert rc == 1
    _check_gap_lines(out, json.loads((build / "system" / "plan.json").read_text()))


def test_cb_halved_through_the_cli(tmp_path):
    p = halved_cb(tmp_path)
    cp = run_cli("plan", str(p), cwd=tmp_path, build=tmp_path / "build")
    assert cp.returncode == 1, cp.stderr
    _check_gap_lines(cp.stdout)
    assert json.loads((tmp_path / "build" / "system" / "plan.json").read_text())["command"] == f"drsar plan {p}"


# ------------------------------------------------------------------------------------------ the gap gate
def weights_from_margins(m: dict[int, float]) -> np.ndarray:
    """Step weights (13 switched + the last) with margin m[k] at step k and 0 elsewhere, W_13 = 1: from
    m_k = T_{k+1} + W_13 - W_k, W_k = T_{k+1} + W_13 - m_k (T_{k+1} = the switched steps after k)."""
    W = [0.0] * 13
    W[12] = 1.0
    tail = 1.0
    for k in range(11, -1, -1):
        W[k] = tail + 1.0 - m.get(k + 1, 0.0)
        tail += W[k]
    return np.array(W + [0.5])


W1 = 4096.0   # W_1 of the binary list these are built around


@pytest.mark.parametrize("step,zero", [(2, 12), (12, 1)], ids=["gap early", "gap late"])
def test_gap_and_exact_zero(step, zero):
    W = weights_from_margins({step: -1e-9 * W1 * 1000})
    m = dac.margins(W)
    assert m[zero - 1] == 0.0
    assert m[step - 1] == pytest.approx(-1e-6 * W1, rel=1e-6)
    assert plan.gap_steps(W) == [step]


def test_exact_zero_is_no_gap():
    W = weights_from_margins({})
    assert list(W[:13]) == [2.0 ** k for k in range(12, -1, -1)]
    assert np.all(dac.margins(W) == 0.0)
    assert plan.gap_steps(W) == []


@pytest.mark.parametrize("step", [2, 12], ids=["early", "late"])
@pytest.mark.parametrize("factor,gap", [(2.0, True), (0.5, False)], ids=["just past", "just inside"])
def test_gap_tolerance_edges(step, factor, gap):
    W = weights_from_margins({step: -factor * plan.GAP_REL * W1})
    assert plan.gap_steps(W) == ([step] if gap else [])


@pytest.mark.parametrize("m3,m10", [(-2e-3, -1e-3), (-1e-3, -2e-3)], ids=["early worse", "late worse"])
def test_every_gap_step_is_named(m3, m10):
    W = weights_from_margins({3: m3, 10: m10})
    assert plan.gap_steps(W) == [3, 10]


@pytest.mark.parametrize("W", [[], [1.0], [4.0, 2.0, float("nan"), 0.5], [4.0, -2.0, 1.0, 0.5],
                               [4.0, 2.0, 1.0, float("inf")]],
                         ids=["empty", "one", "nan", "negative", "inf"])
def test_garbled_weights_are_an_error(W):
    with pytest.raises(DrsarError, match="step weights"):
        plan.gap_steps(W)


# ------------------------------------------------------------------------------------------ picks
@pytest.mark.parametrize("vals,want", [([0.5, 0.1, 0.3], 1), ([0.3, 0.1, 0.5], 1), ([0.1, 0.5], 0), ([0.5, 0.1], 1)])
def test_least_picks_the_least(vals, want):
    assert plan.least(vals) == want


def test_hottest_picks_the_hottest():
    a, b = {"name": "a", "temp": 27.0}, {"name": "b", "temp": 85.0}
    assert plan.hottest([a, b])["name"] == "b"
    assert plan.hottest([b, a])["name"] == "b"
    with pytest.raises(DrsarError):
        plan.hottest([])


def test_least_margin_reported_is_the_least(spec):
    """With C_B halved the least margin is step 7's, not step 13's (zero) nor the greatest."""
    s = copy.deepcopy(spec)
    s["dac"]["cb_fF"] = CB / 2
    rep = plan.compute(s)
    ms = [r["margin_units"] for r in rep["steps"][:13]]
    assert rep["least_margin"]["step"] == ms.index(min(ms)) + 1 == 7


# ------------------------------------------------------------------------------------------ malformed specs
MALFORMED = [
    ("no cb_fF", lambda t: _sub(t, r"^cb_fF = 94\.8\n", ""), "dac has no 'cb_fF'"),
    ("negative cap", lambda t: _sub(t, r"^c_lsb_fF = \[60\.0,", "c_lsb_fF = [-60.0,"),
     "c_lsb_fF[0] = -60.0 fF: a capacitor must be positive"),
    ("13 steps", lambda t: _sub(t, r"^steps = 14$", "steps = 13"), "steps = 13 does not match the capacitor count"),
    ("unknown cap", lambda t: _sub(t, r'"C_LSB2", "C_LSB1"\]', '"C_LSB2", "C_LSB9"]'),
     "'C_LSB9', which is not a capacitor"),
    ("no resolution", lambda t: _sub(t, r"^resolution_bit = 12\n", ""), "meta.resolution_bit"),
    ("no mapping source", lambda t: _sub(t, r'^source = "Nunes Section II-D \(bottom-plate.*\n', ""),
     "dac.switching has no 'source'"),
]


@pytest.mark.parametrize("name,edit,words", MALFORMED, ids=[m[0] for m in MALFORMED])
def test_malformed_spec_direct(tmp_path, build, name, edit, words):
    bad = tmp_path / "bad.toml"
    bad.write_text(edit(SPEC.read_text()))
    with pytest.raises(DrsarError) as exc:
        plan.main(specmod.load(bad), str(bad))
    assert words in str(exc.value) and "\n" not in str(exc.value)


@pytest.mark.parametrize("name,edit,words", MALFORMED + [
    ("not toml", lambda t: t + "\n[dac\n", "not valid TOML")], ids=[m[0] for m in MALFORMED] + ["not toml"])
def test_malformed_spec_cli_one_line_exit_2(tmp_path, name, edit, words):
    bad = tmp_path / "bad.toml"
    bad.write_text(edit(SPEC.read_text()))
    cp = run_cli("plan", str(bad), cwd=tmp_path, build=tmp_path / "build")
    assert cp.returncode == 2, (cp.stdout, cp.stderr)
    lines = cp.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("drsar plan: error: ") and words in lines[0], cp.stderr
    assert not (tmp_path / "build" / "system" / "plan.json").exists()


def test_missing_spec_file(tmp_path, build, spec):
    missing = tmp_path / "none.toml"
    with pytest.raises(DrsarError, match="file not found"):
        plan.main(spec, str(missing))
    cp = run_cli("plan", str(missing), cwd=tmp_path, build=tmp_path / "build")
    assert cp.returncode == 2
    lines = cp.stderr.strip().splitlines()
    assert len(lines) == 1 and "file not found" in lines[0] and str(missing) in lines[0], cp.stderr


def test_no_nominal_corner(spec):
    s = copy.deepcopy(spec)
    del s["corners"]["tt"]
    with pytest.raises(DrsarError, match="unknown corner 'tt'"):
        plan.compute(s)


def test_error_leaves_no_stale_plan(tmp_path, build, spec):
    out = build / "system" / "plan.json"
    out.parent.mkdir(parents=True)
    out.write_text("{}")
    s = copy.deepcopy(spec)
    s["dac"]["steps"] = 13
    with pytest.raises(DrsarError):
        plan.main(s, str(SPEC))
    assert not out.exists()
