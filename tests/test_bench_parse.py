"""Strict parsing of ngspice's output: a failed, missing, repeated, garbled or non-finite measurement, a truncated
log, a crash, a missing tool, a missing netlist or a DUT without a reset node is a DrsarError, never a zero or a pass.

tests/cases/bench_tran_tt_ngspice_log.txt, bench_b2b_tt_ngspice_log.txt and bench_mc_tt_ngspice_log.txt are
ngspice 45 logs of comp4's bench 1, back-to-back run and Monte Carlo sample (11, 0) at tt, written by
`drsar bench comp4 --corner tt --mc 4 --seed 11` (the Monte Carlo log by an earlier `drsar bench comp4 --mc 30
--seed 11`). bench_tran_no_dp_ngspice_log.txt is ngspice 45's log of that bench 1 deck run on a copy of the
comp4 netlist with net dp renamed dq. bench_b2b_wrong_undecided_log.txt is written by the project (not by
ngspice): the back-to-back .meas lines with one undecided and one wrong decision.
The tests through drsar.bench.run.main put a stand-in `ngspice` first on PATH that prints one of those logs (or
a damaged copy), so they run without simulating."""
from __future__ import annotations

import json
import os
import stat
import sys
from pathlib import Path

import pytest

from drsar.bench import decks, run
from drsar.errors import DrsarError

CASES = Path(__file__).parent / "cases"
TRAN_LOG = CASES / "bench_tran_tt_ngspice_log.txt"
MC_LOG = CASES / "bench_mc_tt_ngspice_log.txt"
B2B_LOG = CASES / "bench_b2b_tt_ngspice_log.txt"
B2B_WRONG_LOG = CASES / "bench_b2b_wrong_undecided_log.txt"
NO_DP_LOG = CASES / "bench_tran_no_dp_ngspice_log.txt"
CELL = "comp4"


@pytest.fixture(scope="module")
def runs(spec) -> list[dict]:
    return decks.tran_runs(spec, CELL, "tt")


@pytest.fixture(scope="module")
def names(runs) -> list[str]:
    return decks.tran_measures(runs)


@pytest.fixture(scope="module")
def plan(spec) -> dict:
    return decks.b2b_plan(spec, CELL, "tt")


# ------------------------------------------------------------------------------------------ .meas parsing
def test_good_log_parses(names):
    m = run.parse_meas(TRAN_LOG.read_text(), names)
    assert set(m) == set(names)
    assert 0.3e-9 < m["tdec_p0"] < 1e-9 and m["qvdd_p0"] < 0


def test_truncated_log_fails(names):
    text = TRAN_LOG.read_text()
    cut = text[:text.index("tdec_n1")]
    with pytest.raises(DrsarError, match="tdec_n1.*missing"):
        run.parse_meas(cut, names)


def test_empty_log_fails(names):
    with pytest.raises(DrsarError, match="missing"):
        run.parse_meas("", names)


def test_failed_meas_line_fails(names):
    text = TRAN_LOG.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("tdec_p0"))
    failed = text.replace(line, "Error: measure  tdec_p0  trig(TRIG) : out of interval\n"
                                " .meas tran tdec_p0 trig v(clk_p0) val=0.9 rise=1 td=9.007e-09 targ v(ready_p0) "
                                "val=0.9 rise=1 td=9.007e-09 failed!")
    with pytest.raises(DrsarError, match="tdec_p0.*failed"):
        run.parse_meas(failed, names)
    with pytest.raises(DrsarError, match="tdec_p0"):
        run.parse_meas(text.replace(line, "tdec_p0             =  failed"), names)


@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf", "5.2x-10", "", "1.2e"])
def test_non_numbers_fail(names, value):
    text = TRAN_LOG.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("qclk_n1"))
    with pytest.raises(DrsarError, match="qclk_n1"):
        run.parse_meas(text.replace(line, f"qclk_n1             =  {value} from= 1e-9 to= 2e-9"), names)


def test_repeated_meas_fails(names):
    text = TRAN_LOG.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("voutp_p0"))
    with pytest.raises(DrsarError, match="voutp_p0.*2 times"):
        run.parse_meas(text.replace(line, line + "\n" + line), names)


# ------------------------------------------------------------------------------------------ reset parts
COND_TT = {"vdd": 1.8, "vin_decision": [1e-3, -1e-3]}


def test_reset_parts_of_the_real_log(runs, names):
    """The current comp4 (no reset device on dp/dn) at tt: READY, the winning output and latch node come back, the
    losing ones never left, dp and dn are still below 0.9 VDD at the next CLK rise: not complete."""
    f = run.tran_figures(run.LogMeas(TRAN_LOG.read_text(), names, "log"), COND_TT, runs)
    pos, neg = f["detail"]["runs"]["+0.001"], f["detail"]["runs"]["-0.001"]
    assert 20e-12 < pos["t_reset_parts"]["ready"] < 300e-12 and pos["t_reset_parts"]["outn"] == 0.0
    assert pos["t_reset_parts"]["outp"] > 0 and neg["t_reset_parts"]["outn"] > 0 and neg["t_reset_parts"]["outp"] == 0
    assert pos["t_reset_never_back"] == ["dp", "dn"] and f["t_reset_complete"] is False
    assert f["t_reset"] == pytest.approx(runs[0]["reset_to"] - 11.022e-9, rel=1e-6, abs=0)


def test_a_reset_crossing_that_failed_is_an_error_when_needed(runs, names):
    text = TRAN_LOG.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("rhi_ready_p0"))
    failed = text.replace(line, "Error: measure  rhi_ready_p0  when(WHEN) : out of interval\n"
                                " .meas tran rhi_ready_p0 when v(ready_p0)=0.9 fall=  last   from=1.1022e-08 "
                                "to=1.3007e-08 failed!")
    with pytest.raises(DrsarError, match="rhi_ready_p0.*failed"):
        run.tran_figures(run.LogMeas(failed, names, "log"), COND_TT, runs)
    with pytest.raises(DrsarError, match="rhi_ready_p0.*missing"):
        run.tran_figures(run.LogMeas(text.replace(line, ""), names, "log"), COND_TT, runs)


def test_a_dut_without_a_reset_node_is_a_clear_error(names):
    with pytest.raises(DrsarError, match="has no node dp "):
        run.check_vectors(NO_DP_LOG.read_text(), "log")
    run.check_vectors(TRAN_LOG.read_text(), "log")          # the good log names every node
    with pytest.raises(DrsarError, match="rend_dp_p0.*failed"):      # and its measurements fail on their own
        run.parse_meas(NO_DP_LOG.read_text(), names)


# ------------------------------------------------------------------------------------------ back-to-back parsing
def test_good_b2b_log_parses(plan):
    m = run.parse_meas(B2B_LOG.read_text(), decks.b2b_measures(plan))
    f = run.b2b_figures(m, COND_TT, plan)
    assert len(f["decisions"]) == len(plan["bb"]["vin_sequence"]) == 10
    assert f["back_to_back_errors"] == 0


def test_b2b_log_with_a_wrong_and_an_undecided_decision(plan):
    f = run.b2b_figures(run.parse_meas(B2B_WRONG_LOG.read_text(), decks.b2b_measures(plan)), COND_TT, plan)
    assert f["back_to_back_errors"] == 2
    assert [d["index"] for d in f["decisions"] if not d["ok"]] == [3, 7]


@pytest.mark.parametrize("drop", ["bboutp_0", "bbready_9", "bboutn_6"])
def test_b2b_log_with_a_missing_line_fails(plan, drop):
    text = "\n".join(ln for ln in B2B_LOG.read_text().splitlines() if not ln.startswith(drop))
    with pytest.raises(DrsarError, match=f"{drop}.*missing"):
        run.parse_meas(text, decks.b2b_measures(plan))


# ------------------------------------------------------------------------------------------ bisection parsing
def _bisect(log: str) -> dict:
    return run.parse_bisect(log, decks.MC_STEPS, decks.MC_BRACKET, 1.8)


def test_good_bisection_parses():
    r = _bisect(MC_LOG.read_text())
    lo, hi = r["interval"]
    assert lo < r["offset"] < hi and hi - lo < 1.1 * 2 * decks.MC_BRACKET / 2 ** decks.MC_STEPS
    assert abs(r["offset"]) < decks.MC_BRACKET


def test_truncated_bisection_fails():
    text = MC_LOG.read_text()
    cut = text[:text.index("DRSAR_BISECT 9 ")]
    with pytest.raises(DrsarError, match="bisection steps"):
        _bisect(cut)
    no_done = "\n".join(ln for ln in text.splitlines() if not ln.startswith("DRSAR_DONE"))
    with pytest.raises(DrsarError, match="DRSAR_DONE"):
        _bisect(no_done)


def test_bisection_that_does_not_follow_fails():
    text = MC_LOG.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("DRSAR_BISECT 3 "))
    tok = line.split()
    tok[2] = "0.1"
    with pytest.raises(DrsarError, match="out of order"):
        _bisect(text.replace(line, " ".join(tok)))
    done = next(ln for ln in text.splitlines() if ln.startswith("DRSAR_DONE"))
    with pytest.raises(DrsarError, match="final interval"):
        _bisect(text.replace(done, "DRSAR_DONE -0.1 0.1"))


def _synthetic(decide) -> str:
    lo, hi = -decks.MC_BRACKET, decks.MC_BRACKET
    out = []
    for k in range(decks.MC_STEPS):
        mid = (lo + hi) / 2
        vop, von = decide(mid)
        out.append(f"DRSAR_BISECT {k} {mid:.10g} {vop} {von}")
        if vop > von:
            hi = mid
        else:
            lo = mid
    out.append(f"DRSAR_DONE {lo:.10g} {hi:.10g}")
    return "\n".join(out) + "\n"


def test_synthetic_trip_point_is_found():
    r = _bisect(_synthetic(lambda v: (1.8, 0.0) if v > 0.0123 else (0.0, 1.8)))
    assert r["offset"] == pytest.approx(0.0123, abs=2e-5)


def test_undecided_comparator_fails():
    with pytest.raises(DrsarError, match="undecided"):
        _bisect(_synthetic(lambda v: (0.9, 0.9)))


@pytest.mark.parametrize("high", [True, False])
def test_offset_outside_the_bracket_fails(high):
    with pytest.raises(DrsarError, match="outside the search bracket"):
        _bisect(_synthetic(lambda v: (1.8, 0.0) if high else (0.0, 1.8)))


# ------------------------------------------------------------------------------------------ through main()
@pytest.fixture()
def fake_ngspice(tmp_path, monkeypatch):
    """A stand-in ngspice first on PATH: prints the log named by the test for the deck's kind, exits with the
    code the test sets."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    script = bindir / "ngspice"
    script.write_text(f"#!{sys.executable}\n"
                      "import os, sys\n"
                      "deck = open(sys.argv[-1]).read()\n"
                      "kind = 'MC' if 'DRSAR_BISECT' in deck else 'B2B' if 'back-to-back' in deck else 'TRAN'\n"
                      "sys.stdout.write(open(os.environ['FAKE_NGSPICE_' + kind]).read())\n"
                      "sys.exit(int(os.environ.get('FAKE_NGSPICE_RC', '0')))\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("DRSAR_BUILD", str(tmp_path / "build"))
    monkeypatch.setenv("FAKE_NGSPICE_TRAN", str(TRAN_LOG))
    monkeypatch.setenv("FAKE_NGSPICE_MC", str(MC_LOG))
    monkeypatch.setenv("FAKE_NGSPICE_B2B", str(B2B_LOG))
    return tmp_path


def test_main_writes_the_contract_json(spec, fake_ngspice):
    assert run.main(spec, CELL, corners=["tt", "ss"], mc=3, seed=11, jobs=2) == 0
    data = json.loads((fake_ngspice / "build" / CELL / "bench" / "schematic.json").read_text())
    for key in ("cell", "view", "command", "commit", "netlist", "netlist_sha256", "inputs_sha256", "inputs",
                "corners"):
        assert key in data
    assert data["view"] == "schematic"
    assert data["command"] == "drsar bench comp4 --corner tt --corner ss --mc 3 --seed 11"
    assert set(data["corners"]) == {"tt", "ss"}
    assert data["inputs_sha256"] == run.inputs_hash(spec, CELL, "schematic", data["netlist"], corners=["ss", "tt"])
    assert data["inputs_sha256"] != run.inputs_hash(spec, CELL, "schematic", data["netlist"])   # all three corners
    assert {"corners.tt", "corners.ss", "cells.comp4.reset", "cells.comp4.back_to_back"} <= set(data["inputs"]["spec"])
    tt = data["corners"]["tt"]
    for key in ("energy", "t_decision", "t_reset", "t_reset_complete", "back_to_back_errors", "nonpositive",
                "offset_sigma", "offset_sigma_ci95", "offset_mean", "offset_sigma_floor", "offset_resolution",
                "offset_distinct", "mc_n", "mc_seed", "sense_ok", "detail"):
        assert key in tt, key
    assert tt["mc_n"] == 3 and tt["mc_seed"] == 11
    # the stand-in prints the same Monte Carlo log for every sample: one distinct offset, sigma 0 (mismatch "off")
    assert tt["offset_distinct"] == 1 and tt["offset_sigma"] == 0.0 < tt["offset_sigma_floor"]
    assert tt["t_decision"] == max(tt["detail"]["t_decision_pos"], tt["detail"]["t_decision_neg"])
    assert tt["t_reset_complete"] is False and tt["detail"]["t_reset_last"] in ("dp", "dn")
    assert tt["back_to_back_errors"] == 0 and len(tt["detail"]["back_to_back"]["decisions"]) == 10
    assert [s["ngspice_seed"] for s in tt["detail"]["mc"]["samples"]] == [decks.mc_seed(11, i) for i in range(3)]


def test_a_rerun_keeps_nothing_of_an_earlier_run(spec, fake_ngspice):
    """A rerun of one corner without --mc writes that corner alone, without Monte Carlo figures."""
    assert run.main(spec, CELL, corners=["tt", "ss"], mc=2, seed=11, jobs=2) == 0
    assert run.main(spec, CELL, corners=["ss"], jobs=1) == 0
    again = json.loads((fake_ngspice / "build" / CELL / "bench" / "schematic.json").read_text())
    assert set(again["corners"]) == {"ss"}
    assert not any(k.startswith("offset") or k.startswith("mc_") for k in again["corners"]["ss"])
    assert "mc" not in again["corners"]["ss"]["detail"]
    assert again["command"] == again["corners"]["ss"]["detail"]["command"] == "drsar bench comp4 --corner ss"


def test_write_json_writes_exactly_its_corners(fake_ngspice):
    dut = fake_ngspice / "dut.spice"
    dut.write_text("* dut\n")
    first = run.write_json(CELL, "schematic", dut, b"a", {"tt": {"energy": 1.0}, "ss": {"energy": 2.0}}, "c1",
                           "x", "h1", {})
    run.write_json(CELL, "schematic", dut, b"a", {"ff": {"energy": 3.0}}, "c2", "x", "h2", {})
    data = json.loads(first.read_text())
    assert data["corners"] == {"ff": {"energy": 3.0}} and data["inputs_sha256"] == "h2"


def test_main_fails_when_the_dut_lacks_a_reset_node(spec, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_TRAN", str(NO_DP_LOG))
    with pytest.raises(DrsarError, match="no node dp"):
        run.main(spec, CELL, corners=["tt"], jobs=1)
    assert not (fake_ngspice / "build" / CELL / "bench" / "schematic.json").exists()


def test_main_fails_on_a_missing_b2b_line(spec, fake_ngspice, monkeypatch):
    cut = fake_ngspice / "b2b_cut.txt"
    cut.write_text("\n".join(ln for ln in B2B_LOG.read_text().splitlines() if not ln.startswith("bbready_4")))
    monkeypatch.setenv("FAKE_NGSPICE_B2B", str(cut))
    with pytest.raises(DrsarError, match="bbready_4.*missing"):
        run.main(spec, CELL, corners=["tt"], jobs=2)


def test_main_without_mc_has_no_offset_keys(spec, fake_ngspice):
    # tt: the stand-in's logs are tt logs (at another supply other reset bands need other crossings)
    assert run.main(spec, CELL, corners=["tt"], jobs=1) == 0
    tt = json.loads((fake_ngspice / "build" / CELL / "bench" / "schematic.json").read_text())["corners"]["tt"]
    assert not any(k.startswith("offset") or k.startswith("mc_") for k in tt)


def test_main_fails_on_truncated_output(spec, fake_ngspice, monkeypatch):
    text = TRAN_LOG.read_text()
    cut = fake_ngspice / "cut.txt"
    cut.write_text(text[:len(text) // 2])
    monkeypatch.setenv("FAKE_NGSPICE_TRAN", str(cut))
    with pytest.raises(DrsarError, match="missing"):
        run.main(spec, CELL, corners=["tt"], jobs=1)
    assert not (fake_ngspice / "build" / CELL / "bench" / "schematic.json").exists()


def test_main_fails_on_empty_output(spec, fake_ngspice, monkeypatch):
    empty = fake_ngspice / "empty.txt"
    empty.write_text("")
    monkeypatch.setenv("FAKE_NGSPICE_MC", str(empty))
    with pytest.raises(DrsarError, match="no output"):
        run.main(spec, CELL, corners=["tt"], mc=2, jobs=2)


def test_main_fails_on_a_crash(spec, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_RC", "1")
    with pytest.raises(DrsarError, match="exited 1"):
        run.main(spec, CELL, corners=["tt"], jobs=1)


def test_main_fails_without_ngspice(spec, tmp_path, monkeypatch):
    empty = tmp_path / "nothing"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    monkeypatch.setenv("DRSAR_BUILD", str(tmp_path / "build"))
    with pytest.raises(DrsarError, match="ngspice"):
        run.main(spec, CELL, corners=["tt"], jobs=1)


def test_extracted_without_pex_netlist_fails(spec, fake_ngspice):
    with pytest.raises(DrsarError, match="make pex"):
        run.main(spec, CELL, corners=["tt"], extracted=True, jobs=1)


def test_extracted_with_other_port_order_fails(spec, fake_ngspice):
    from drsar import netlist
    ref = netlist.render_cell(CELL)
    pex = fake_ngspice / "build" / CELL / "pex"
    pex.mkdir(parents=True)
    (pex / f"{CELL}_pex.spice").write_text(ref.replace(".subckt comp4 VDD VSS CLK INP INN",
                                                       ".subckt comp4 VDD VSS CLK INN INP"))
    with pytest.raises(DrsarError, match="ports"):
        run.main(spec, CELL, corners=["tt"], extracted=True, jobs=1)
    (pex / f"{CELL}_pex.spice").write_text(ref.replace(".subckt comp4 VDD VSS CLK INP INN OUTP OUTN READY",
                                                       ".subckt comp4 VDD VSS CLK INP INN\n+ OUTP OUTN READY"))
    assert run.main(spec, CELL, corners=["tt"], extracted=True, jobs=1) == 0
    data = json.loads((fake_ngspice / "build" / CELL / "bench" / "extracted.json").read_text())
    assert data["view"] == "extracted" and data["netlist"].endswith("comp4_pex.spice")


@pytest.mark.parametrize("mc", [1, -2])
def test_bad_sample_count(spec, fake_ngspice, mc):
    with pytest.raises(DrsarError, match="--mc"):
        run.main(spec, CELL, corners=["tt"], mc=mc, jobs=1)


def test_unknown_corner(spec, fake_ngspice):
    with pytest.raises(DrsarError, match="unknown corner"):
        run.main(spec, CELL, corners=["nokit"], jobs=1)


@pytest.mark.parametrize("line", [
    'doAnalyses: TRAN:  Timestep too small; time = 2.29007e-07, timestep = 2.5e-23: trouble with node "einp#branch"',
    "tran simulation(s) aborted",
])
def test_an_aborted_analysis_is_an_error_even_when_meas_lines_follow(tmp_path, monkeypatch, line):
    """ngspice goes on after an aborted tran and its later `meas` lines read the partial data: never a figure."""
    from drsar.bench import run as benchrun

    def fake_run(cmd, cwd, log=None, **kw):
        log.write_text(f"{line}\nxhigh               =  -3.895040e-02\nDRSAR_RAMP_DONE\n")

    monkeypatch.setattr(benchrun.tools, "run", fake_run)
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n")
    with pytest.raises(DrsarError, match="stopped an analysis"):
        benchrun.ngspice(tmp_path, deck)
