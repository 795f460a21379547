"""drsar energy-check: the DAC's switching charge of the behavioural model (drsar.system.energy.per_sample) against
an ngspice transient of the same events (drsar.system.energy_check, templates/dac_energy.sp.j2).

ngspice runs (ideal elements, about half a second each): the five inputs of the check through `main` (once, shared
by most tests), one run with unequal sides, one with closed switches of 1e-3 ohm that ngspice must stop on, and
the calls with ngspice off PATH. The gate's edges are tested on the clean run's figures: the model's Q_ref of one
input times 1.002 or 0.998 fails, times 1.0005 or 0.9995 passes, and the same for V_CM's net and sourced charge
and the charge balance moved by 2e-3 or 5e-4 of Q_ref. The sign errors: the model called with the decisions
negated (each side's capacitors switched as the other side's), and the model with C_P switched the wrong way for
each perturbation (a planted patch on a copy of the tree). The damaged logs are copies of the clean run's log.

V_CM's sourced charge: the one V_CM source delivers both sides' sum in each event, which on equal sides cancels;
the model adds both sides of an event before it keeps the positive part, and agrees (an earlier model kept each
side's on its own: ngspice's side-by-side figure, still reported as a diagnosis, is what that model gave)."""
from __future__ import annotations

import copy
import hashlib
import json
import re
import subprocess
import sys

import numpy as np
import pytest

from drsar.errors import DrsarError
from drsar.system import energy, energy_check as ec

import treecopy

PLANTED = "energy_perturbation_sign.patch"


@pytest.fixture(scope="module")
def d(spec) -> dict:
    return ec.decisions(spec)


@pytest.fixture(scope="module")
def model_res(d) -> dict:
    return energy.per_sample(d["pos"], d["neg"], d["x"], d["Dp"], d["Dm"], d["vref"])


@pytest.fixture(scope="module")
def clean(spec, tmp_path_factory) -> dict:
    """The check through `main`: its return code, its report and its folder."""
    out = tmp_path_factory.mktemp("clean")
    rc = ec.main(spec, outdir=out)
    return {"rc": rc, "data": json.loads((out / "energy_check.json").read_text()), "dir": out}


@pytest.fixture(scope="module")
def runs(clean) -> list[dict]:
    return [i["ngspice"] for i in clean["data"]["inputs"]]


@pytest.fixture(scope="module")
def log(clean) -> str:
    return (clean["dir"] / "energy_check" / "x0" / "ngspice.log").read_text()


def aligned(model_res: dict, runs: list[dict]) -> dict:
    """The model's figures with V_CM's sourced charge replaced by ngspice's (so that only a planted error decides)."""
    out = {k: np.array(v, dtype=float) for k, v in model_res.items()}
    out["q_cm_sourced"] = np.array([r["q_cm_sourced"] for r in runs])
    return out


# ------------------------------------------------------------------------------------------ (a) the clean run
def test_clean_q_ref_v_cm_net_and_balance_agree(clean):
    parts = clean["data"]["parts"]
    for k in ("q_ref", "q_cm_net", "balance"):
        p = parts[k]
        print(f"{k}: max relative error {p['max_rel_error']:.2e} ({p['worst']})")
        assert p["verdict"] == "pass" and len(p["items"]) == len(ec.INPUTS)
    # well inside the tolerance: ngspice's integration error at reltol 1e-6, not the model, is what is left
    assert parts["q_ref"]["max_rel_error"] < 1e-4
    assert max(parts[k]["max_rel_error"] for k in ("q_cm_net", "balance")) < 1e-9


def test_clean_comparison_passes(clean):
    data = clean["data"]
    print(f"overall: max relative error {data['max_rel_error']:.2e} ({data['worst']})")
    assert data["verdict"] == "pass" and clean["rc"] == 0


def test_v_cm_sources_what_both_sides_draw_together(clean, model_res):
    """On equal sides the one V_CM source sources nothing (each event's two shares cancel), and so says the model;
    what each side draws on its own (ngspice's side-by-side sum) is far larger and is not the V_CM source's."""
    data = clean["data"]
    for inp, q_ref in zip(data["inputs"], model_res["q_ref"]):
        assert abs(inp["ngspice"]["q_cm_sourced"]) < 1e-9 * q_ref
        assert inp["ngspice"]["q_cm_sourced_by_side"] > 0.3 * q_ref
    assert data["parts"]["q_cm_sourced"]["verdict"] == "pass"
    assert data["diagnosis"]["q_cm_sourced_by_side"]["verdict"] == "fail"


def test_main_writes_the_report(clean):
    data, folder = clean["data"], clean["dir"] / "energy_check"
    assert data["command"] == "drsar energy-check" and data["commit"]
    assert data["corner"] == "tt" and data["tolerance_rel"] == ec.TOL == 1e-3
    assert [i["x_rel"] for i in data["inputs"]] == list(ec.INPUTS)
    assert min(abs(v) for v in ec.INPUTS) < 0.01 and min(ec.INPUTS) <= -0.98 and max(ec.INPUTS) >= 0.98
    for i in data["inputs"]:
        deck = (folder / f"x{i['index']}" / "deck.sp").read_bytes()
        assert i["deck_sha256"] == data["deck_sha256"][f"x{i['index']}"] == hashlib.sha256(deck).hexdigest()
        assert len(i["Dp"]) == len(i["Dm"]) == 14
        assert (folder / f"x{i['index']}" / ".spiceinit").read_text().count("set num_threads=1") == 1
        ng = i["ngspice"]
        assert ng["energy"]["ref"] == pytest.approx(data["vref"] * ng["q"]["ref"], rel=1e-12)
        assert ng["e_cm_sourced"] == pytest.approx(data["vref"] / 2 * ng["q_cm_sourced"], rel=1e-12)
        assert len(ng["cm_events"]) == len(data["events"]) == 29
    assert data["pin"]["model_q_ref_change_rel"] < 1e-4


# ------------------------------------------------------------------------------------------ (b) unequal sides
def test_unequal_sides_agree(d, tmp_path, monkeypatch):
    """Unequal sides: V_CM's net charge is no longer zero and agrees with the model's to 1e-4 of its own size; the
    model's own V_CM deliveries, both sides of each event added before the positive part is kept, give ngspice's
    one-source figure event by event (the accounting the check asks of the model)."""
    neg = d["pos"].scaled({"C_MSB6": 1.03, "C_MSB2": 0.98, "C_LSB3": 0.97, "C_P": 1.05, "C_B": 1.02})
    i = 3
    calls = []
    add = energy.Ledger.add

    def record(self, dq):
        calls.append(float(np.asarray(dq["cm"])[0]))
        add(self, dq)

    monkeypatch.setattr(energy.Ledger, "add", record)
    m = energy.per_sample(d["pos"], neg, d["x"][i:i + 1], d["Dp"][i:i + 1], d["Dm"][i:i + 1], d["vref"])
    r = ec.run(d["pos"], neg, float(d["x"][i]), d["Dp"][i], d["Dm"][i], d["vref"], tmp_path)
    events = np.array(calls[len(calls) // 2:])            # the second sample
    if len(events) == 2 * 29:                              # one call per side and event, positive side first
        events = events[0::2] + events[1::2]
    assert len(events) == 29
    one_source = float(np.clip(events, 0.0, None).sum())
    print(f"unequal sides: Q_ref {r['q_ref']:.6e} / {m['q_ref'][0]:.6e}, Q_cm {r['q_cm_net']:.6e} / "
          f"{m['q_cm_net'][0]:.6e}; V_CM sourced: ngspice one source {r['q_cm_sourced']:.6e}, side by side "
          f"{r['q_cm_sourced_by_side']:.6e}; model {m['q_cm_sourced'][0]:.6e}, its events summed {one_source:.6e}")
    assert abs(r["q_cm_net"]) > 1e-3 * r["q_ref"]
    assert r["q_ref"] == pytest.approx(m["q_ref"][0], rel=1e-4)
    assert r["q_cm_net"] == pytest.approx(m["q_cm_net"][0], rel=1e-4)
    assert np.abs(np.array(r["cm_events"]) - events).max() < 1e-6 * r["q_ref"]
    assert r["q_cm_sourced"] == pytest.approx(one_source, rel=1e-4)


# ------------------------------------------------------------------------------------------ (c) the gate
@pytest.mark.parametrize("factor,verdict", [(1.002, "fail"), (0.998, "fail"), (1.0005, "pass"), (0.9995, "pass"),
                                            (2.0, "fail")])
def test_model_q_ref_scaled(model_res, runs, factor, verdict):
    for i in range(len(runs)):
        m = copy.deepcopy(model_res)
        m["q_ref"] = np.array(m["q_ref"], dtype=float)
        m["q_ref"][i] *= factor
        part = ec.judge(m, runs)["parts"]["q_ref"]
        assert part["verdict"] == verdict, i
        assert part["worst"] == f"q_ref[{i}]"
        failed = [n for n, it in part["items"].items() if not it["pass"]]
        assert failed == ([f"q_ref[{i}]"] if verdict == "fail" else [])


@pytest.mark.parametrize("part", ["q_cm_net", "q_cm_sourced", "balance"])
@pytest.mark.parametrize("off,verdict", [(2e-3, "fail"), (-2e-3, "fail"), (5e-4, "pass"), (-5e-4, "pass")])
def test_v_cm_and_balance_moved(model_res, runs, part, off, verdict):
    """V_CM's charges and the balance, moved by off x Q_ref (their scale) on one input at a time."""
    for i in range(len(runs)):
        m, r = aligned(model_res, runs), copy.deepcopy(runs)
        if part == "balance":
            r[i]["balance"] += off * m["q_ref"][i]
        else:
            m[part][i] += off * m["q_ref"][i]
        res = ec.judge(m, r)
        assert res["parts"][part]["verdict"] == res["verdict"] == verdict, i
        assert res["parts"][part]["worst"] == f"{part}[{i}]"


def test_decisions_negated_in_the_model_fail(d, runs):
    """The model called with each side switched as the other (every decision's sign turned): Q_ref off by far."""
    m = energy.per_sample(d["pos"], d["neg"], d["x"], -d["Dp"], -d["Dm"], d["vref"])
    part = ec.judge(m, runs)["parts"]["q_ref"]
    errs = [abs(i["rel_error"]) for i in part["items"].values()]
    print("decisions negated: Q_ref errors " + ", ".join(f"{e:.3f}" for e in errs))
    assert part["verdict"] == "fail" and min(errs) > 0.03


def test_perturbation_sign_swapped_fails(runs, tmp_path):
    """The planted model switches C_P the wrong way for each perturbation; its Q_ref misses ngspice's by far (the
    swap is no symmetry of the energy: it changes Q_ref at every input)."""
    tree = treecopy.patched_copy(tmp_path, PLANTED)
    assert "deliberate test bug" in (tree / "src/drsar/system/energy.py").read_text()
    script = ("import json, numpy as np\n"
              "from drsar import spec\n"
              "from drsar.system import energy, energy_check as ec\n"
              "d = ec.decisions(spec.load())\n"
              "r = energy.per_sample(d['pos'], d['neg'], d['x'], d['Dp'], d['Dm'], d['vref'])\n"
              "print(json.dumps({k: np.asarray(v).tolist() for k, v in r.items()}))\n")
    cp = subprocess.run([sys.executable, "-c", script], cwd=tree, env=treecopy.env_for(tree), capture_output=True,
                        text=True, timeout=600)
    assert cp.returncode == 0, cp.stderr
    m = {k: np.array(v) for k, v in json.loads(cp.stdout).items()}
    part = ec.judge(m, runs)["parts"]["q_ref"]
    errs = [abs(i["rel_error"]) for i in part["items"].values()]
    print("perturbation sign swapped: Q_ref errors " + ", ".join(f"{e:.3f}" for e in errs))
    assert part["verdict"] == "fail" and min(errs) > 0.02


def test_input_missing_from_the_run_fails(model_res, runs):
    res = ec.judge(aligned(model_res, runs), runs[:-1])
    last = f"[{len(runs) - 1}]"
    assert res["verdict"] == "fail"
    assert all(res["parts"][k]["missing_in_ngspice"] == [k + last] for k in ec.ITEMS)


def test_nothing_to_compare_fails():
    assert ec.compare({}, {}, {})["verdict"] == "fail"


@pytest.mark.parametrize("errs", [(2e-4, 5e-4), (5e-4, 2e-4), (-5e-4, 2e-4), (2e-4, -5e-4)])
def test_worst_is_the_greatest_error_either_order(errs):
    model = {"a": 0.25, "b": 3e-4}
    spice = {n: model[n] * (1 + e) for n, e in zip(model, errs)}
    res = ec.compare(model, spice, {})
    assert res["worst"] == ("a" if abs(errs[0]) > abs(errs[1]) else "b")
    assert res["max_rel_error"] == pytest.approx(max(abs(e) for e in errs), rel=1e-9)


@pytest.mark.parametrize("q_ref_off,cm_off", [(4e-4, 6e-4), (6e-4, 4e-4)])
def test_worst_part_either_order(model_res, runs, q_ref_off, cm_off):
    m = aligned(model_res, runs)
    m["q_ref"][1] *= 1 + q_ref_off
    m["q_cm_net"][3] += cm_off * m["q_ref"][3]
    res = ec.judge(m, runs)
    want = "q_ref:q_ref[1]" if q_ref_off > cm_off else "q_cm_net:q_cm_net[3]"
    assert res["worst"] == want and res["verdict"] == "pass"
    assert res["max_rel_error"] == pytest.approx(max(q_ref_off, cm_off), rel=0.05)


# ------------------------------------------------------------------------------------------ (d) the deck
def _pwl_at(pwl: str, t: float) -> float:
    v = [float(s) for s in pwl.split()]
    ts, ys = v[0::2], v[1::2]
    return float(np.interp(t, ts, ys))


def test_deck_switches_follow_the_events(d):
    """Every plate is on exactly the source the event sequence names once each event has settled, never on two
    sources at once (break before make, checked at every corner of every control), and the top nets are on V_CM
    only while sampling."""
    i = 1
    p = ec.plan(d["pos"], d["neg"], float(d["x"][i]), d["Dp"][i], d["Dm"][i], d["vref"])
    events = ec.sample_events(d["pos"], d["Dp"][i], d["Dm"][i]) * 2
    corners = sorted({float(t) for s in p["sides"] for c in s["caps"] for w in c["switches"]
                      for t in w["pwl"].split()[0::2]})
    probes = corners + [t + 1e-13 for t in corners]
    for s in p["sides"]:
        for c in s["caps"]:
            closed = lambda t: [w["src"] for w in c["switches"] if _pwl_at(w["pwl"], t) > 0.5]
            assert all(len(closed(t)) <= 1 for t in probes), (s["tag"], c["name"])
            for j, ev in enumerate(events, start=1):
                assert closed((j + 0.5) * ec.SLOT) == [ev[s["tag"]][c["name"]]], (s["tag"], c["name"], j)
    for j, ev in enumerate(events, start=1):
        assert (_pwl_at(p["top_pwl"], (j + 0.5) * ec.SLOT) > 0.5) == (ev["label"] == "sample")


def test_event_conventions(d):
    """The conventions of drsar.system.energy's docstring: +1 decisions take the positive side to V_REF and the
    negative side to GND; perturbation +1 takes the positive side's C_P to GND, the negative side's to V_REF."""
    order = list(d["pos"].switch_order)
    dp = [1] + [-1] * 12
    ev = ec.sample_events(d["pos"], dp, [-1] + [1] * 12)
    assert [e["label"].split(",")[0].split(" decision")[0] for e in ev] == \
        ["sample", "hold"] + ["D+"] * 13 + ["reset"] + ["D-"] * 13
    assert ev[1]["p"]["C_P"] == "gnd" and ev[1]["n"]["C_P"] == "ref"
    assert ev[15]["p"]["C_P"] == "ref" and ev[15]["n"]["C_P"] == "gnd"
    assert ev[2]["p"][order[0]] == "ref" and ev[2]["n"][order[0]] == "gnd"
    assert ev[3]["p"][order[1]] == "gnd" and ev[3]["n"][order[1]] == "ref"
    assert ev[16]["p"][order[0]] == "gnd" and ev[16]["n"][order[0]] == "ref"
    assert set(ev[0]["p"].values()) == {"in", "cm"} and ev[0]["p"]["C_P"] == "cm"
    assert all(v == "cm" for k, v in ev[15]["p"].items() if k != "C_P")


@pytest.mark.parametrize("bad", [[1] * 12, [1] * 15, [1] * 12 + [0], [1] * 12 + [2]])
def test_bad_decisions_fail(d, bad):
    with pytest.raises(DrsarError, match="decisions"):
        ec.sample_events(d["pos"], bad, [1] * 13)


def test_deck_elements(d):
    p = ec.plan(d["pos"], d["neg"], 0.1, [1] * 13, [1] * 13, 1.8)
    deck = ec.render(p)
    assert len(re.findall(r"(?m)^S", deck)) == 2 * (13 * 4 + 2 + 3 + 2)
    assert all(f"Cpar_{k}_{t}" in deck for k in ("msb", "lsb") for t in "pn") and "Cpar_bridge" not in deck
    vin = {t: float(re.search(rf"(?m)^Vin_{t} in_{t} 0 DC (\S+)$", deck).group(1)) for t in "pn"}
    assert vin["p"] == pytest.approx(0.9 + 0.05, abs=1e-15) and vin["n"] == pytest.approx(0.9 - 0.05, abs=1e-15)
    assert re.search(r"(?m)^Vgnd gnd_src 0 DC 0$", deck)     # never a node named gnd: ngspice takes it for node 0
    assert len(re.findall(r"(?m)^\.meas tran qi_cm_\d+ ", deck)) == 29


# ------------------------------------------------------------------------------------------ (e) damaged logs
def _line(log: str, name: str) -> str:
    return next(ln for ln in log.splitlines() if re.match(rf"^{name}\s*=", ln))


@pytest.fixture(scope="module")
def plan0(d) -> dict:
    return ec.plan(d["pos"], d["neg"], float(d["x"][0]), d["Dp"][0], d["Dm"][0], d["vref"])


def test_own_log_parses(log, plan0, runs):
    out = ec.parse(log, plan0)
    assert out["q_ref"] == runs[0]["q_ref"] and out["q_cm_sourced"] == runs[0]["q_cm_sourced"]


@pytest.mark.parametrize("name", ["qi_ref", "qi_cm", "qi_in_n", "qi_cm_30", "qi_cm_p_45"])
@pytest.mark.parametrize("damage", ["remove", "nan", "text", "failed", "twice"])
def test_damaged_log_fails(log, plan0, name, damage):
    line = _line(log, name)
    value = line.split("=", 1)[1].split()[0]
    new = {"remove": "", "nan": line.replace(value, "nan"), "text": line.replace(value, "coulomb"),
           "failed": f"{name} = failed", "twice": f"{line}\n{line}"}[damage]
    with pytest.raises(DrsarError, match=name):
        ec.parse(log.replace(line, new), plan0)


@pytest.mark.parametrize("name,what", [("qi_cm_p_40", "sum of its sides"), ("qi_cm_40", "sum of its sides"),
                                       ("qi_cm", "sum of its events")])
def test_altered_value_fails(log, plan0, name, what):
    line = _line(log, name)
    value = line.split("=", 1)[1].split()[0]
    with pytest.raises(DrsarError, match=what):
        ec.parse(log.replace(line, line.replace(value, f"{float(value) * 1.02 + 1e-15:.6e}")), plan0)


def test_truncated_log_fails(log, plan0):
    with pytest.raises(DrsarError, match="missing"):
        ec.parse(log[:log.index(_line(log, "qi_cm_40"))], plan0)


def test_empty_log_fails(plan0):
    with pytest.raises(DrsarError, match="missing"):
        ec.parse("", plan0)


def test_stopped_analysis_fails(d, tmp_path, monkeypatch):
    """Closed switches of 1e-3 ohm: ngspice 45 stops ("Timestep too small"); that is an error, never a figure."""
    monkeypatch.setattr(ec, "RON", 1e-3)
    with pytest.raises(DrsarError, match="aborted"):
        ec.run(d["pos"], d["neg"], float(d["x"][0]), d["Dp"][0], d["Dm"][0], d["vref"], tmp_path)
    assert "Timestep too small" in (tmp_path / "ngspice.log").read_text()


# ------------------------------------------------------------------------------------------ (f) no ngspice
def test_ngspice_missing_from_path_fails(spec, d, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(DrsarError, match="ngspice"):
        ec.run(d["pos"], d["neg"], float(d["x"][0]), d["Dp"][0], d["Dm"][0], d["vref"], tmp_path / "run")
    with pytest.raises(DrsarError, match="ngspice"):
        ec.main(spec, outdir=tmp_path / "out")
    assert not (tmp_path / "out" / "energy_check.json").exists()
