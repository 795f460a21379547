"""drsar weights: the DAC's weights (drsar.system.dac) against an ngspice charge-redistribution run that steps one
capacitor at a time (drsar.system.proof, templates/dac_steps.sp.j2), on the planned capacitors of the spec.

Five ngspice runs of one side of the DAC (ideal capacitors, no kit library, a few milliseconds each): the
nominal array at ngspice's default printing, the same with 13 printed digits, an array with parasitics, and
two through `main` (the spec's tolerance, and one below the printed digits that must fail); `main` and
run_weights are also called with ngspice off PATH. The gate's edges are tested on the nominal run's figures:
one weight of the model moved by 1.2e-4 either way fails, by 0.8e-4 passes; a capacitor missing on either
side fails. The damaged logs are copies of the nominal run's own log."""
from __future__ import annotations

import copy
import hashlib
import json
import math
import re

import pytest

from drsar.errors import DrsarError
from drsar.system import dac, proof

PARASITICS = {"top_msb": 150.0, "top_lsb": 80.0, "bridge": 6.0}   # fF
# a param printed to 6 significant digits is within 5e-6 of its value (relative), the run itself within 1e-9
PRINT_BOUND = 5e-6 + 1e-9


@pytest.fixture(scope="module")
def tol(spec) -> float:
    return proof.tolerance(spec)


@pytest.fixture(scope="module")
def arr(spec) -> dac.Array:
    return dac.from_spec(spec)


@pytest.fixture(scope="module")
def nominal(arr, tmp_path_factory) -> dict:
    """The nominal array's run at ngspice's default printing (the variable that raises it is unset)."""
    mp = pytest.MonkeyPatch()
    mp.delenv("NGSPICE_MEAS_PRECISION", raising=False)
    try:
        return proof.run_weights(arr, tmp_path_factory.mktemp("nominal"))
    finally:
        mp.undo()


@pytest.fixture(scope="module")
def log(nominal) -> str:
    return (nominal["deck"].parent / "ngspice.log").read_text()


# ------------------------------------------------------------------------------------------ (a) nominal array
def test_spec_tolerance_is_1e4(tol):
    assert tol == 1e-4


def test_nominal_array_agrees(arr, nominal, tol):
    res = proof.judge(arr, nominal, tol)
    print(f"nominal: max relative error {res['max_rel_error']:.2e} ({res['worst']})")
    assert res["verdict"] == "pass"
    assert set(res["capacitors"]["items"]) == set(arr.array_caps) == set(proof.sequence(arr))
    assert res["max_rel_error"] < PRINT_BOUND
    assert len(res["steps"]["items"]) == 13 and res["steps"]["W14"]["compared"] is False
    assert res["steps"]["verdict"] == res["gain"]["verdict"] == "pass"


def test_thirteen_digits_agree_within_1e9(arr, tol, tmp_path, monkeypatch):
    """The same run printed to 13 digits: ngspice and the model agree within 1e-9 (what is left is the open
    switches' leak and round-off; 6 printed digits are what limits the default reading)."""
    monkeypatch.setenv("NGSPICE_MEAS_PRECISION", "12")
    res = proof.judge(arr, proof.run_weights(arr, tmp_path), tol)
    print(f"13 digits: max relative error {res['max_rel_error']:.2e} ({res['worst']})")
    assert res["verdict"] == "pass" and res["max_rel_error"] < 1e-9


def test_main_writes_the_report(spec, arr, tmp_path):
    assert proof.main(spec, outdir=tmp_path) == 0
    data = json.loads((tmp_path / "weights.json").read_text())
    deck = (tmp_path / "weights" / "deck.sp").read_bytes()
    assert data["command"] == "drsar weights" and data["commit"]
    assert data["deck_sha256"] == hashlib.sha256(deck).hexdigest()
    assert data["tolerance_rel"] == 1e-4 and data["verdict"] == "pass"
    assert set(data["capacitors"]["items"]) == set(arr.array_caps)
    assert [data["steps"]["capacitor"][f"W{k}"] for k in range(1, 14)] == list(arr.switch_order)
    assert "G" in data["gain"]["items"] and data["max_rel_error"] < PRINT_BOUND
    assert (tmp_path / "weights" / ".spiceinit").read_text().count("set num_threads=1") == 1


def test_main_fails_below_the_printed_digits(spec, tmp_path, monkeypatch):
    """A tolerance tighter than ngspice's 6 printed digits cannot be met: main returns 1, verdict fail."""
    monkeypatch.delenv("NGSPICE_MEAS_PRECISION", raising=False)
    tight = copy.deepcopy(spec)
    tight["proofs"][proof.PROOF]["tolerance_rel"] = 1e-9
    assert proof.main(tight, outdir=tmp_path) == 1
    assert json.loads((tmp_path / "weights.json").read_text())["verdict"] == "fail"


@pytest.mark.parametrize("value", [None, 0, -1e-4, 1.5, "1e-4", True, math.nan])
def test_bad_spec_tolerance_fails(spec, value):
    bad = copy.deepcopy(spec)
    if value is None:
        del bad["proofs"][proof.PROOF]["tolerance_rel"]
    else:
        bad["proofs"][proof.PROOF]["tolerance_rel"] = value
    with pytest.raises(DrsarError, match="tolerance_rel"):
        proof.tolerance(bad)


# ------------------------------------------------------------------------------------------ (b) parasitics
def test_array_with_parasitics_agrees(arr, nominal, tol, tmp_path):
    loaded = arr.with_parasitics(**PARASITICS)
    deck = proof.render(loaded)
    assert all(f"Cpar_{k}" in deck for k in ("msb", "lsb", "bridge"))
    assert "Cpar_" not in proof.render(arr)
    run = proof.run_weights(loaded, tmp_path)
    res = proof.judge(loaded, run, tol)
    print(f"parasitics: max relative error {res['max_rel_error']:.2e} ({res['worst']})")
    assert res["verdict"] == "pass" and res["max_rel_error"] < PRINT_BOUND
    # the parasitics move the weights far more than the tolerance: the run saw them
    assert proof.compare(dac.weights(loaded), nominal["weights"], tol)["max_rel_error"] > 100 * tol


# ------------------------------------------------------------------------------------------ (c) Nunes (9)-(11)
def nunes_weights(arr: dac.Array, cb_cp_term: bool) -> dict[str, float]:
    """Nunes equations (9)-(11) for C_P in the LSB array: C_LSB and C_MSB are the array sums without C_P; the
    denominator as printed, or with the C_B C_P term added."""
    c = arr.caps
    cb, cp = c["C_B"], c["C_P"]
    lsb = {n: v for n, v in c.items() if n.startswith("C_LSB")}
    msb = {n: v for n, v in c.items() if n.startswith("C_MSB")}
    cl, cm = sum(lsb.values()), sum(msb.values())
    den = cb * cl + cb * cm + cl * cm + cm * cp + (cb * cp if cb_cp_term else 0.0)
    return ({n: v * cb / den for n, v in lsb.items()} | {n: v * (cb + cl + cp) / den for n, v in msb.items()}
            | {"C_P": cp * cb / den})


def test_nunes_as_printed_disagrees_with_ngspice(arr, nominal, tol):
    assert arr.cp_array == "LSB"
    res = proof.compare(nunes_weights(arr, cb_cp_term=False), nominal["weights"], tol)
    print(f"Nunes (9)-(11) as printed: max relative error {res['max_rel_error']:.2e} ({res['worst']})")
    assert res["verdict"] == "fail" and res["max_rel_error"] > 10 * tol


def test_nunes_with_cb_cp_term_agrees_with_ngspice(arr, nominal, tol):
    res = proof.compare(nunes_weights(arr, cb_cp_term=True), nominal["weights"], tol)
    assert res["verdict"] == "pass" and res["max_rel_error"] < PRINT_BOUND


# ------------------------------------------------------------------------------------------ (d) the gate
@pytest.mark.parametrize("off,verdict", [(1.2e-4, "fail"), (-1.2e-4, "fail"), (0.8e-4, "pass"), (-0.8e-4, "pass")])
def test_one_weight_moved(arr, nominal, tol, off, verdict):
    """Each capacitor in turn: its model weight times (1 + off); only that one may fail, and it is the worst."""
    spice = nominal["weights"]
    for name in arr.array_caps:
        model = dac.weights(arr)
        model[name] *= 1 + off
        res = proof.compare(model, spice, tol)
        assert res["verdict"] == verdict, name
        assert res["worst"] == name
        assert [n for n, i in res["items"].items() if not i["pass"]] == ([name] if verdict == "fail" else [])


@pytest.mark.parametrize("off,verdict", [(1.2e-4, "fail"), (-1.2e-4, "fail"), (0.8e-4, "pass"), (-0.8e-4, "pass")])
def test_gain_moved(arr, nominal, tol, off, verdict):
    run = dict(nominal, gain=nominal["gain"] * (1 + off))
    res = proof.judge(arr, run, tol)
    assert res["gain"]["verdict"] == res["verdict"] == verdict
    assert res["capacitors"]["verdict"] == "pass"


@pytest.mark.parametrize("side", ["model", "ngspice"])
def test_capacitor_missing_fails(arr, nominal, tol, side):
    for name in arr.array_caps:
        model, spice = dac.weights(arr), dict(nominal["weights"])
        del (model if side == "model" else spice)[name]
        res = proof.compare(model, spice, tol)
        assert res["verdict"] == "fail", name
        assert res[f"missing_in_{'model' if side == 'model' else 'ngspice'}"] == [name]


def test_step_missing_from_the_run_fails(arr, nominal, tol):
    spice = dict(nominal["weights"])
    del spice["C_LSB1"]
    res = proof.judge(arr, dict(nominal, weights=spice), tol)
    assert res["steps"]["verdict"] == res["capacitors"]["verdict"] == res["verdict"] == "fail"
    assert res["steps"]["missing_in_ngspice"] == ["W13"]


def test_nothing_to_compare_fails():
    assert proof.compare({}, {}, 1e-4)["verdict"] == "fail"


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_non_finite_value_fails(bad):
    res = proof.compare({"a": 1.0, "b": 1.0}, {"a": 1.0, "b": bad}, 1e-4)
    assert res["verdict"] == "fail" and not res["items"]["b"]["pass"] and res["worst"] == "a"


@pytest.mark.parametrize("errs", [(2e-5, 5e-5), (5e-5, 2e-5), (-5e-5, 2e-5), (2e-5, -5e-5)])
def test_worst_is_the_greatest_error_either_order(errs):
    model = {"a": 0.25, "b": 3e-4}
    spice = {n: model[n] * (1 + e) for n, e in zip(model, errs)}
    res = proof.compare(model, spice, 1e-4)
    want = "a" if abs(errs[0]) > abs(errs[1]) else "b"
    assert res["worst"] == want
    assert res["max_rel_error"] == pytest.approx(max(abs(e) for e in errs), rel=1e-9)


def test_worst_part_of_judge_either_order(arr, nominal, tol):
    """The overall worst is the greater of the parts' worst, whichever part holds it."""
    for gain_off, w_off, want in ((5e-5, 2e-5, "gain:G"), (2e-5, 5e-5, "capacitors:C_MSB6")):
        model_w = dac.weights(arr)
        weights = {n: model_w[n] * (1 + (w_off if n == "C_MSB6" else 0.0)) for n in model_w}
        run = dict(nominal, weights=weights, gain=dac.gain(arr) * (1 + gain_off))
        res = proof.judge(arr, run, tol)
        assert res["worst"] == want and res["max_rel_error"] == pytest.approx(max(gain_off, w_off), rel=1e-6)


# ------------------------------------------------------------------------------------------ (e) damaged logs
def test_own_log_parses(arr, log, nominal):
    out = proof.parse(log, proof.plan(arr))
    assert out["weights"] == nominal["weights"] and out["gain"] == nominal["gain"]


def _line(log: str, name: str) -> str:
    return next(ln for ln in log.splitlines() if re.match(rf"^{name}\s*=", ln))


@pytest.mark.parametrize("name", ["w_lsb0", "w_msb6", "v_p", "v_held", "gain"])
@pytest.mark.parametrize("damage", ["remove", "nan", "text", "failed", "twice"])
def test_damaged_log_fails(arr, log, tmp_path, name, damage):
    line = _line(log, name)
    value = line.split("=", 1)[1].split()[0]
    new = {"remove": "", "nan": line.replace(value, "nan"), "text": line.replace(value, "volts"),
           "failed": f"{name} = failed", "twice": f"{line}\n{line}"}[damage]
    path = tmp_path / "ngspice.log"
    path.write_text(log.replace(line, new))
    with pytest.raises(DrsarError, match=name):
        proof.parse(path.read_text(), proof.plan(arr), str(path))


def test_truncated_log_fails(arr, log, tmp_path):
    path = tmp_path / "ngspice.log"
    path.write_text(log[:log.index(_line(log, "v_lsb2"))])
    with pytest.raises(DrsarError, match="missing"):
        proof.parse(path.read_text(), proof.plan(arr), str(path))


@pytest.mark.parametrize("name", ["w_msb6", "w_lsb1", "gain"])
def test_param_that_does_not_follow_from_its_finds_fails(arr, log, name):
    """A weight or the gain whose value was altered (a digit off by 2 %) no longer matches its two finds."""
    line = _line(log, name)
    value = line.split("=", 1)[1].split()[0]
    with pytest.raises(DrsarError, match=f"{name} = .* does not follow"):
        proof.parse(log.replace(line, line.replace(value, f"{float(value) * 1.02:.5e}")), proof.plan(arr))


def test_empty_log_fails(arr):
    with pytest.raises(DrsarError, match="missing"):
        proof.parse("", proof.plan(arr))


# ------------------------------------------------------------------------------------------ (f) no ngspice
def test_ngspice_missing_from_path_fails(spec, arr, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(DrsarError, match="ngspice"):
        proof.run_weights(arr, tmp_path / "run")
    with pytest.raises(DrsarError, match="ngspice"):
        proof.main(spec, outdir=tmp_path / "out")
    assert not (tmp_path / "out" / "weights.json").exists()
