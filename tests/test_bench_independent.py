"""The independent bench (drsar.bench.independent) and `drsar crosscheck` (drsar.bench.crosscheck).

- compare(): a planted case just past and just inside every tolerance (both signs), the worse of the two inputs in
  both orders, a missing key, corner or sample is a difference, a garbled bench-1 file is an error. No ngspice.
- The specification read by the independent bench, its clock arithmetic and its waveform functions. No ngspice.
- Waveform reading: a small raw file made here by ngspice, read with spicelib (and garbled copies of it). About 1 s.
- End to end on comp4's schematic at tt with 3 Monte Carlo samples: bench 1 (`drsar bench`), the crosscheck
  (agrees), the crosscheck against a bench-1 file with its energy doubled (exit 1), and the four planted bugs of
  tests/cases/bench_*.patch, each applied to a copy of the tree whose bench 1 runs in ngspice. About 2 minutes on
  8 cores (ngspice model loads of about 5 s each dominate).
"""
from __future__ import annotations

import copy
import hashlib
import json
import math
import os
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from drsar import cli
from drsar.bench import crosscheck as cc
from drsar.bench import independent as ind
from drsar.errors import DrsarError

import treecopy

CELL = "comp4"
SEED = 11
SAMPLES = 3
JOBS = min(8, os.cpu_count() or 1)


# ------------------------------------------------------------------------------------------ compare()
def _mine() -> dict:
    offsets = {0: {"ngspice_seed": 101, "offset": 20e-3}, 1: {"ngspice_seed": 202, "offset": -15e-3},
               2: {"ngspice_seed": 303, "offset": 5e-3}}
    return {"energy": 100e-15, "t_decision": 500e-12, "t_reset": 200e-12, "back_to_back_errors": 2,
            "offset_sigma": ind.sample_sigma([o["offset"] for o in offsets.values()]), "offsets": offsets}


def _bench1(mine: dict) -> dict:
    b = {f: mine[f] for f in ("energy", "t_decision", "t_reset", "back_to_back_errors", "offset_sigma")}
    b.update(mc_n=len(mine["offsets"]), mc_seed=SEED, detail={"mc": {"samples": [
        {"index": i, "ngspice_seed": o["ngspice_seed"], "offset": o["offset"]} for i, o in mine["offsets"].items()]}})
    return b


EXPECT = {"mc_n": 3, "mc_seed": SEED}


def _diffs(b1: object, mine: dict | None = None) -> list[str]:
    return cc.compare(b1, mine or _mine(), EXPECT)["differences"]


def test_equal_figures_agree():
    mine = _mine()
    out = cc.compare(_bench1(mine), mine, EXPECT)
    assert out["differences"] == []
    assert all(r["verdict"] == "agree" for r in out["figures"].values())
    assert [r["verdict"] for r in out["offset_samples"]] == ["agree"] * 3


@pytest.mark.parametrize("figure", ["energy", "t_decision", "t_reset", "offset_sigma"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, agrees", [(1.01, False), (0.99, True)])
def test_relative_tolerance_just_past_and_just_inside(figure, sign, factor, agrees):
    mine = _mine()
    b1 = _bench1(mine)
    tol = cc.TOLERANCES[figure][1]
    b1[figure] = mine[figure] * (1 + sign * factor * tol)
    diffs = _diffs(b1, mine)
    assert (diffs == []) is agrees, diffs
    if not agrees:
        assert diffs[0].startswith(figure)


@pytest.mark.parametrize("step, agrees", [(1, False), (-1, False), (0, True)])
def test_back_to_back_count_is_compared_exactly(step, agrees):
    mine = _mine()
    b1 = _bench1(mine)
    b1["back_to_back_errors"] += step
    assert (_diffs(b1, mine) == []) is agrees


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, agrees", [(1.01, False), (0.99, True)])
def test_offset_tolerance_just_past_and_just_inside(sign, factor, agrees):
    mine = _mine()
    b1 = _bench1(mine)
    b1["detail"]["mc"]["samples"][1]["offset"] += sign * factor * cc.OFFSET_ABS
    diffs = _diffs(b1, mine)
    assert (diffs == []) is agrees, diffs
    if not agrees:
        assert diffs == [d for d in diffs if d.startswith("offset of sample 1")]


@pytest.mark.parametrize("fault", ["sign", "factor 2"])
def test_offset_sign_or_scale_is_caught(fault):
    mine = _mine()
    b1 = _bench1(mine)
    for s in b1["detail"]["mc"]["samples"]:
        s["offset"] = -s["offset"] if fault == "sign" else 2 * s["offset"]
    b1["offset_sigma"] = ind.sample_sigma([s["offset"] for s in b1["detail"]["mc"]["samples"]])
    diffs = _diffs(b1, mine)
    # every sample is past the tolerance; the sigma follows bench 1's own samples, so its row alone does not
    assert sum(d.startswith("offset of sample") for d in diffs) == 3 and len(diffs) == 3, diffs


@pytest.mark.parametrize("factor, agrees", [(2.0, False), (math.sqrt(2 / 3), False), (1.0, True)])
def test_offset_sigma_alone_scaled_is_caught(factor, agrees):
    """A sigma doubled, or computed with n instead of n - 1 (sqrt(2/3) at 3 samples), from unchanged samples."""
    mine = _mine()
    b1 = _bench1(mine)
    b1["offset_sigma"] *= factor
    diffs = _diffs(b1, mine)
    assert (diffs == []) is agrees
    if not agrees:
        assert [d[:12] for d in diffs] == ["offset_sigma"]


@pytest.mark.parametrize("margin, agrees", [(1.01, False), (0.99, True)])
def test_offset_sigma_tolerance_follows_the_sample_differences(margin, agrees):
    """Samples that differ within their tolerance move the sigma by at most the spread of their differences; a
    sigma past that (plus SIGMA_REL) differs, one just inside agrees."""
    mine = _mine()
    b1 = _bench1(mine)
    shifts = [0.5e-3, -0.3e-3, 0.1e-3]
    for s, d in zip(b1["detail"]["mc"]["samples"], shifts):
        s["offset"] -= d                                   # difference independent - bench 1 = d
    spread = statistics.stdev(shifts)
    tol = cc.SIGMA_REL * mine["offset_sigma"] + spread
    for sign in (1, -1):
        b1["offset_sigma"] = mine["offset_sigma"] + sign * margin * tol
        assert (_diffs(b1, mine) == []) is agrees
    b1["offset_sigma"] = ind.sample_sigma([s["offset"] for s in b1["detail"]["mc"]["samples"]])
    assert _diffs(b1, mine) == []                          # bench 1's own samples' sigma is always inside


def test_sigma_spread_is_the_bound_of_the_sigma_difference():
    rng = np.random.default_rng(5)
    for _ in range(200):
        a = rng.normal(0, 20e-3, 7)
        d = rng.normal(0, 1e-3, 7) + rng.normal() * (a - a.mean())
        assert abs(statistics.stdev(a + d) - statistics.stdev(a)) <= cc.sigma_spread(list(d)) * (1 + 1e-12)
    assert cc.sigma_spread([1.0]) == 0.0 and cc.sigma_spread([None, 1.0]) == 0.0


@pytest.mark.parametrize("big", [0, 2])
def test_offsets_too_small_to_tell_sign_or_scale_fail(big):
    mine = _mine()
    for o in mine["offsets"].values():
        o["offset"] = math.copysign(0.99 * cc.OFFSET_MIN_SPREAD, o["offset"])
    mine["offset_sigma"] = ind.sample_sigma([o["offset"] for o in mine["offsets"].values()])
    assert any("could not be seen" in d for d in _diffs(_bench1(mine), mine))
    mine["offsets"][big]["offset"] = -1.01 * cc.OFFSET_MIN_SPREAD
    mine["offset_sigma"] = ind.sample_sigma([o["offset"] for o in mine["offsets"].values()])
    assert _diffs(_bench1(mine), mine) == []


@pytest.mark.parametrize("figure", ["energy", "t_decision", "t_reset"])
@pytest.mark.parametrize("order", ["positive greater", "negative greater"])
def test_min_taken_for_max_is_caught(figure, order):
    big, small = 1.0, 1.0 - 5 * cc.TOLERANCES[figure][1]
    per_input = {"+0.001": big, "-0.001": small} if order == "positive greater" else {"+0.001": small, "-0.001": big}
    key, worst = ind.greater(per_input)
    assert worst == big and per_input[key] == big
    mine = _mine()
    mine[figure] = worst
    b1 = _bench1(mine)
    assert _diffs(b1, mine) == []
    b1[figure] = min(per_input.values())          # bench 1 reporting the better input
    assert _diffs(b1, mine)[0].startswith(figure)


@pytest.mark.parametrize("order", ["ready last", "dp last"])
def test_reset_time_is_the_last_part(order):
    parts = {"ready": 160e-12, "outp": 0.0, "dp": 90e-12} if order == "ready last" else \
        {"ready": 90e-12, "outp": 0.0, "dp": 160e-12}
    r = ind.reset_time(parts, 1.985e-9)
    assert r["t_reset"] == 160e-12 and r["t_reset_complete"] is True
    assert r["t_reset_last"] == order.split()[0]


def test_reset_time_of_a_part_never_back_is_the_window():
    r = ind.reset_time({"ready": 160e-12, "dp": None}, 1.985e-9)
    assert r["t_reset"] == 1.985e-9 and r["t_reset_complete"] is False and r["t_reset_never_back"] == ["dp"]


def test_greater_of_missing_values_is_missing():
    assert ind.greater({"+0.001": 1.0, "-0.001": None}) == (None, None)
    assert ind.greater({}) == (None, None)


@pytest.mark.parametrize("spread, visible", [(2.0, True), (0.5, False)])
def test_min_for_max_visibility_follows_the_tolerance(spread, visible):
    runs = {k: {f: 1.0 + (spread * cc.TOLERANCES[f][1] if k == "+0.001" else 0.0) for f in cc.INPUT_FIGURES}
            for k in ("+0.001", "-0.001")}
    assert cc.min_for_max_visible(runs) == {f: visible for f in cc.INPUT_FIGURES}


@pytest.mark.parametrize("key", ["energy", "t_decision", "t_reset", "back_to_back_errors", "offset_sigma", "mc_n",
                                 "mc_seed", "detail"])
def test_a_missing_key_is_a_difference(key):
    b1 = _bench1(_mine())
    del b1[key]
    assert _diffs(b1)


@pytest.mark.parametrize("value", [None, "1e-13", float("nan"), float("inf"), True, [1e-13]])
def test_a_value_that_is_not_a_number_is_a_difference(value):
    b1 = _bench1(_mine())
    b1["energy"] = value
    assert _diffs(b1)[0].startswith("energy")


def test_a_missing_corner_differs_in_every_figure():
    out = cc.compare(None, _mine(), EXPECT)
    assert all(r["verdict"] == "differ" for r in out["figures"].values())
    assert all(r["verdict"] == "differ" for r in out["offset_samples"])


@pytest.mark.parametrize("change", ["drop sample", "extra sample", "seed repeated", "index missing",
                                    "samples not a list", "mc_n off", "spec count", "spec seed"])
def test_monte_carlo_bookkeeping_differences(change):
    mine = _mine()
    b1 = _bench1(mine)
    samples = b1["detail"]["mc"]["samples"]
    expect = dict(EXPECT)
    if change == "drop sample":
        samples.pop()
    elif change == "extra sample":
        samples.append({"index": 3, "ngspice_seed": 404, "offset": 1e-3})
    elif change == "seed repeated":
        samples[1]["ngspice_seed"] = samples[0]["ngspice_seed"]
    elif change == "index missing":
        del samples[2]["index"]
    elif change == "samples not a list":
        b1["detail"]["mc"]["samples"] = {"0": samples[0]}
    elif change == "mc_n off":
        b1["mc_n"] = 30
    elif change == "spec count":
        expect["mc_n"] = 30
    else:
        expect["mc_seed"] = 12
    assert cc.compare(b1, mine, expect)["differences"]


# ------------------------------------------------------------------------------------------ bench-1 file
def _write(tmp_path: Path, content: bytes | str) -> Path:
    p = tmp_path / "schematic.json"
    p.write_bytes(content if isinstance(content, bytes) else content.encode())
    return p


@pytest.mark.parametrize("content", [b"", b"{not json", b"\xff\xfe", b"[1, 2]", b'{"cell": "comp4"}',
                                     b'{"cell": "comp4", "view": "schematic", "corners": []}',
                                     b'{"cell": "comp3", "view": "schematic", "corners": {}}',
                                     b'{"cell": "comp4", "view": "extracted", "corners": {}}'])
def test_a_garbled_bench1_file_is_an_error(tmp_path, content):
    with pytest.raises(DrsarError):
        cc.load_bench1(_write(tmp_path, content), CELL, "schematic")


def test_a_missing_bench1_file_is_an_error(tmp_path):
    with pytest.raises(DrsarError, match="drsar bench"):
        cc.load_bench1(tmp_path / "schematic.json", CELL, "schematic")


def test_cli_garbled_bench1_file_exits_2_with_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("DRSAR_BUILD", str(tmp_path))
    (tmp_path / CELL / "bench").mkdir(parents=True)
    (tmp_path / CELL / "bench" / "schematic.json").write_text("{garbled")
    assert cli.main(["crosscheck", CELL]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("drsar crosscheck: error:")


# ------------------------------------------------------------------------------------------ specification, clock
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_setup_reads_the_specification(spec, corner):
    s = ind.setup(spec, CELL, corner)
    cond, cor = spec["cells"][CELL]["conditions"], spec["corners"][corner]
    assert (s["vdd"], s["temp"], s["corner"]["model"], s["corner"]["model_mc"]) == \
        (cor["vdd"], cor["temp"], cor["model"], cor["model_mc"])
    assert s["vin"] == cond["vin_decision"] and s["fclk"] == cond["fclk"] and s["tedge"] == cond["tedge"]
    rst = spec["cells"][CELL]["reset"]
    assert s["reset"]["nodes"] == rst["nodes"]
    assert s["reset"]["band"] == pytest.approx(rst["within"] * cor["vdd"])
    assert s["reset"]["outputs_below"] == pytest.approx(rst["outputs_below"] * cor["vdd"])
    bb = spec["cells"][CELL]["back_to_back"]
    high = sum(spec["budgets"]["timing"][r.split(".")[-1]]["limit"] for r in bb["high_from"])
    assert s["b2b"]["high"] == pytest.approx(high)
    assert s["b2b"]["low"] == spec["budgets"]["timing"][bb["low_from"].split(".")[-1]]["limit"]
    assert s["b2b"]["sequence"] == bb["vin_sequence"]
    mc = spec["cells"][CELL]["mc"]
    assert (s["mc_samples"], s["mc_seed"]) == (mc["ci_samples"], mc["ci_seed"])


@pytest.mark.parametrize("path, value", [
    (("conditions", "vin_decision"), [1e-3, 2e-3]), (("conditions", "duty"), 1.5), (("conditions", "fclk"), "fast"),
    (("reset", "nodes"), []), (("reset", "level"), "mid"), (("reset", "within"), 2.0),
    (("back_to_back", "low_from"), "budgets.timing.nothing"), (("back_to_back", "high_from"), ["budgets.power.dac"]),
    (("back_to_back", "vin_sequence"), [1e-3, 0.0]), (("mc", "ci_samples"), 30.0), (("ports",), ["VDD", "VSS"]),
])
def test_a_bad_specification_entry_is_an_error(spec, path, value):
    bad = copy.deepcopy(spec)
    tbl = bad["cells"][CELL]
    for key in path[:-1]:
        tbl = tbl[key]
    tbl[path[-1]] = value
    with pytest.raises(DrsarError):
        ind.setup(bad, CELL, "tt")


def test_clock_arithmetic(spec):
    s = ind.setup(spec, CELL, "tt")
    clk = ind.spec_clock(s)
    cond = spec["cells"][CELL]["conditions"]
    assert clk.period == pytest.approx(1 / cond["fclk"])
    assert clk.fall50(2) - clk.rise50(2) == pytest.approx(cond["duty"] / cond["fclk"])
    pts = np.array(clk.pwl(3, s["vdd"]))
    t = np.linspace(0, clk.rise50(3), 200001)
    y = np.interp(t, pts[:, 0], pts[:, 1])
    for k in range(3):
        assert ind.crossing(t, y, s["vdd"] / 2, True, clk.rise50(k) - 1e-10, clk.rise50(k) + 1e-10) == \
            pytest.approx(clk.rise50(k), abs=1e-15)
        assert ind.crossing(t, y, s["vdd"] / 2, False, clk.fall50(k) - 1e-10, clk.fall50(k) + 1e-10) == \
            pytest.approx(clk.fall50(k), abs=1e-15)
        assert clk.rise_begins(k) + cond["tedge"] / 2 == pytest.approx(clk.rise50(k))
    b2b = ind.b2b_clock(s)
    assert (b2b.high, b2b.low) == (pytest.approx(1.3e-9), pytest.approx(0.3e-9))
    with pytest.raises(DrsarError):
        ind.Clock(high=20e-12, low=1e-9, edge=30e-12, first=1e-9)


# ------------------------------------------------------------------------------------------ waveform functions
def test_crossing_and_band_and_integral_on_a_ramp():
    t = np.linspace(0, 10, 11)
    y = np.array([0, 0, 1, 2, 3, 4, 5, 5, 4, 3, 3], dtype=float)
    assert ind.crossing(t, y, 2.5, True, 0, 10) == pytest.approx(3.5)
    assert ind.crossing(t, y, 3.5, False, 0, 10) == pytest.approx(8.5)
    assert ind.crossing(t, y, 6.0, True, 0, 10) is None
    assert ind.back_in_band(t, y, -1, 3.5, 6, 10) == pytest.approx(8.5)       # falls into the band at 8.5
    assert ind.back_in_band(t, y, -1, 10, 6, 10) == 6                         # never left it
    assert ind.back_in_band(t, y, -1, 2.5, 6, 10) is None                     # still outside at the end
    assert ind.back_in_band(t, y, 4.5, 10, 0, 6.25) == pytest.approx(5.5)     # rose into a band from below
    assert ind.integral(t, y, 2, 6) == pytest.approx(12.0)
    assert ind.integral(t, y, 2.5, 3.5) == pytest.approx(2.0)
    with pytest.raises(DrsarError):
        ind.at(t, y, 11.0)


def test_sample_sigma_uses_n_minus_1():
    x = [1.0, 2.0, 4.0]
    m = sum(x) / 3
    assert ind.sample_sigma(x) == pytest.approx(math.sqrt(sum((v - m) ** 2 for v in x) / 2))
    assert ind.sample_sigma([1.0]) is None


def test_trip_point_needs_one_flip_from_low_to_high():
    assert ind.trip_point([0.0, 1.0, 2.0, 3.0], [0, 0, 1, 1], "t") == (1.5, 1.0)
    for dec in ([0, 1, 0, 1], [1, 1, 1, 1], [0, 0, 0, 0], [1, 1, 0, 0]):
        with pytest.raises(DrsarError):
            ind.trip_point([0.0, 1.0, 2.0, 3.0], dec, "t")


# ------------------------------------------------------------------------------------------ raw files
RC_DECK = """* RC step for the raw-file reader
V1 in 0 PULSE(0 1 1n 1p 1p 100n 200n)
R1 in out 1k
C1 out 0 1p
.tran 1p 8n
.end
"""


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """An ngspice binary raw file of an RC step (tau = 1 ns), made here (no raw file is committed)."""
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(RC_DECK)
    cp = subprocess.run(["ngspice", "-b", "-r", "rc.raw", "rc.sp"], cwd=folder, capture_output=True, text=True)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    return folder / "rc.raw"


def test_raw_reader_reads_an_rc_step(rc_raw):
    w = ind.read_raw(rc_raw, ["v(out)", "i(v1)"])
    t, v = w["time"], w["v(out)"]
    t0 = 1e-9 + 0.5e-12
    for k in (1, 2, 3):
        assert ind.at(t, v, t0 + k * 1e-9) == pytest.approx(1 - math.exp(-k), abs=2e-3)
    assert ind.crossing(t, v, 0.5, True, 0, 8e-9) - t0 == pytest.approx(1e-9 * math.log(2), abs=2e-12)
    # the source delivers C x V (1 pC, less what is left to charge at 8 ns): i(V) flows into its + terminal
    assert -ind.integral(t, w["i(v1)"], 0, 8e-9) == pytest.approx(1e-12 * (1 - math.exp(-7)), rel=2e-3)


def test_raw_reader_names_a_missing_vector(rc_raw):
    with pytest.raises(DrsarError, match=r"v\(nothing\)"):
        ind.read_raw(rc_raw, ["v(out)", "v(nothing)"])


@pytest.mark.parametrize("damage", ["truncated", "header only", "empty", "missing", "nan"])
def test_raw_reader_refuses_a_damaged_file(rc_raw, tmp_path, damage):
    data = rc_raw.read_bytes()
    bad = tmp_path / "bad.raw"
    head = data.index(b"Binary:\n") + len(b"Binary:\n")
    if damage == "truncated":
        bad.write_bytes(data[:-100])
    elif damage == "header only":
        bad.write_bytes(data[:head])
    elif damage == "empty":
        bad.write_bytes(b"")
    elif damage == "nan":
        body = np.frombuffer(data[head:], dtype="<f8").copy()
        body[6] = np.nan                    # point 1 of v(out) (time, v(in), v(out), i(v1) per point)
        bad.write_bytes(data[:head] + body.tobytes())
    with pytest.raises(DrsarError):
        ind.read_raw(bad, ["v(out)"])


# ------------------------------------------------------------------------------------------ end to end
def _bench1_cli(build: Path, tree: Path | None = None) -> dict:
    """Bench 1 at tt with SAMPLES Monte Carlo samples, as `drsar bench` runs it (the tree's own, in a subprocess)."""
    args = ["bench", CELL, "--corner", "tt", "--mc", str(SAMPLES), "--seed", str(SEED), "-j", str(JOBS)]
    if tree is None:
        env = dict(os.environ, DRSAR_BUILD=str(build))
        cp = subprocess.run([sys.executable, "-m", "drsar.cli", *args], env=env, capture_output=True, text=True)
    else:
        cp = treecopy.drsar(tree, *args)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    return json.loads((build / CELL / "bench" / "schematic.json").read_text())


@pytest.fixture(scope="module")
def e2e(tmp_path_factory, spec):
    """Bench 1 and the crosscheck of comp4's schematic at tt (SAMPLES samples) in a temporary build."""
    build = tmp_path_factory.mktemp("build")
    b1 = _bench1_cli(build)
    mp = pytest.MonkeyPatch()
    mp.setenv("DRSAR_BUILD", str(build))
    try:
        out = cc.crosscheck(spec, CELL, corners=["tt"], samples=SAMPLES, jobs=JOBS)
    finally:
        mp.undo()
    return build, b1, out


def test_crosscheck_agrees_with_bench1(e2e):
    build, b1, out = e2e
    assert out["pass"] is True, out["differences"]
    on_disk = json.loads((build / CELL / "bench" / "crosscheck_schematic.json").read_text())
    assert on_disk["pass"] is True
    for key in ("netlist_sha256", "bench1_sha256", "corners", "tolerances", "shared", "differences", "seconds"):
        assert key in on_disk
    assert on_disk["netlist_sha256"] == b1["netlist_sha256"]
    bench1_file = build / CELL / "bench" / "schematic.json"
    assert on_disk["bench1_sha256"] == hashlib.sha256(bench1_file.read_bytes()).hexdigest()
    row = on_disk["corners"]["tt"]["energy"]
    assert set(row) == {"bench1", "independent", "difference", "tolerance", "verdict", "note"}
    assert len(on_disk["corners"]["tt"]["offset_samples"]) == SAMPLES


def test_independent_figures_are_the_greater_input_and_decided(e2e):
    _, _, out = e2e
    mine = out["corners"]["tt"]["independent"]
    runs = mine["detail"]["decision_inputs"]["runs"]
    assert set(runs) == {"+0.001", "-0.001"}
    for f in cc.INPUT_FIGURES:
        assert mine[f] == max(r[f] for r in runs.values())
    assert all(r["decided_right"] for r in runs.values())
    assert len(mine["detail"]["back_to_back"]["decisions"]) == 10
    sig = statistics.stdev([mine["offsets"][i]["offset"] for i in range(SAMPLES)])
    assert mine["offset_sigma"] == pytest.approx(sig)


def test_crosscheck_exits_1_on_a_bench1_file_with_doubled_energy(e2e, spec, tmp_path, monkeypatch, capsys):
    build, _, _ = e2e
    copy_build = tmp_path / "build"
    shutil.copytree(build / CELL / "netlist", copy_build / CELL / "netlist")
    (copy_build / CELL / "bench").mkdir(parents=True)
    b1 = json.loads((build / CELL / "bench" / "schematic.json").read_text())
    b1["corners"]["tt"]["energy"] *= 2
    (copy_build / CELL / "bench" / "schematic.json").write_text(json.dumps(b1))
    monkeypatch.setenv("DRSAR_BUILD", str(copy_build))
    assert cc.main(spec, CELL, corners=["tt"], samples=SAMPLES, jobs=JOBS) == 1
    assert "DIFFERS: tt: energy" in capsys.readouterr().out


def test_stale_bench1_file_is_an_error(e2e, spec, tmp_path, monkeypatch):
    build, _, _ = e2e
    copy_build = tmp_path / "build"
    shutil.copytree(build / CELL / "netlist", copy_build / CELL / "netlist")
    shutil.copytree(build / CELL / "bench", copy_build / CELL / "bench",
                    ignore=shutil.ignore_patterns("crosscheck", "schematic"))
    netlist = copy_build / CELL / "netlist" / f"{CELL}.spice"
    netlist.write_text(netlist.read_text() + "* changed after bench 1 ran\n")
    monkeypatch.setenv("DRSAR_BUILD", str(copy_build))
    with pytest.raises(DrsarError, match="drsar bench"):
        cc.crosscheck(spec, CELL, corners=["tt"], samples=SAMPLES, jobs=JOBS)


@pytest.mark.parametrize("patch, figure", [
    ("bench_energy_halved.patch", "energy"),
    ("bench_min_for_max.patch", "t_decision"),
    ("bench_ready_edge_swapped.patch", "t_decision"),
    ("bench_offset_sign.patch", "offset of sample"),
])
def test_planted_bug_in_bench1_fails_the_crosscheck(e2e, tmp_path, patch, figure):
    """Bench 1 of a copy of the tree with the planted bug, against the independent figures of the clean tree."""
    _, _, out = e2e
    tree = treecopy.patched_copy(tmp_path, patch)
    b1 = _bench1_cli(tree / "build", tree)
    mine = out["corners"]["tt"]["independent"]
    diffs = cc.compare(b1["corners"]["tt"], mine, {"mc_n": SAMPLES, "mc_seed": SEED})["differences"]
    assert any(d.startswith(figure) for d in diffs), diffs
