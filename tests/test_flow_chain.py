"""drsar.flow.chain.verify on a real flow run of comp4 (gds, lvs, then drc and pex in parallel, guardring; once
per session, in a temp build folder) and on damaged copies of that build folder: every report truncated to half,
with a line garbled, disagreeing with its summary or missing, and every broken link of the chain GDS -> DRC, LVS,
ring, PEX -> extracted netlist -> extracted bench must fail its term; the clean build passes every term.

The extracted bench is another step's (drsar bench, minutes of ngspice): its hand-over file is written here as the
bench writes it (cell, view, netlist, netlist_sha256), naming the netlist pex.json names.
SLOW: the fixture runs Magic, KLayout and netgen; the tests read files only."""
from __future__ import annotations

import json
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

import flow_gdsedit as E
from drsar.flow import chain
from drsar.tools import sha256_file

CELL = "comp4"
# report file (under build/<cell>/) -> (summary, keys to its path in the summary, term that re-reads it)
REPORTS = {
    "drc/magic_listall.txt": ("drc", ("magic", "report"), "magic_drc"),
    "drc/magic_drc.log": ("drc", ("magic", "log"), "magic_drc"),
    "drc/comp4_mr.lyrdb": ("drc", ("klayout", "report"), "klayout_drc"),
    "drc/klayout_drc.log": ("drc", ("klayout", "log"), "klayout_drc"),
    "lvs/comp4_lvs.out": ("lvs", ("netgen", "report"), "lvs"),
    "lvs/comp4_lvs.json": ("lvs", ("netgen", "json"), "lvs"),
    "lvs/comp4_lvs.log": ("lvs", ("netgen", "log"), "lvs"),
    "lvs/comp4_ext.spice": ("lvs", ("extracted",), "port_order"),
    "netlist/comp4.spice": ("lvs", ("reference",), "port_order"),
    "pex/comp4_pex.spice": ("pex", ("netlist",), "extraction"),
    "pex/check/comp4.ext": ("pex", ("plausibility", "check_ext"), "extraction"),
    "pex/netgen/comp4_pex_lvs.out": ("pex", ("netgen", "report"), "extraction"),
    "pex/netgen/comp4_pex_lvs.json": ("pex", ("netgen", "json"), "extraction"),
    "pex/netgen/netgen_setup.tcl": ("pex", ("netgen", "setup"), "extraction"),
}
# reports whose parsers catch a cut to half by themselves (with the summary's hash made to match the cut file)
PARSED = ("drc/magic_listall.txt", "drc/magic_drc.log", "drc/comp4_mr.lyrdb", "lvs/comp4_lvs.out",
          "lvs/comp4_lvs.json", "lvs/comp4_ext.spice", "pex/comp4_pex.spice", "pex/check/comp4.ext",
          "pex/netgen/comp4_pex_lvs.out", "pex/netgen/comp4_pex_lvs.json")
# the line each parser decides on, garbled (with the summary's hash made to match the garbled file)
DECISIVE = {
    "drc/magic_listall.txt": (r"^END$", "E N D"),
    "drc/magic_drc.log": (r"^Total DRC errors found: 0$", "Total DRC errors found: O"),
    "drc/comp4_mr.lyrdb": (r"<items>", "<itemz>"),
    "lvs/comp4_lvs.out": (r"^Final result: Circuits match uniquely\.$", "Final result: Circuits match uniquelly."),
    "lvs/comp4_lvs.json": (r'^(\s*)"comp4",$', r'\1"comp5",'),
    "lvs/comp4_ext.spice": (r"^\.ends$", ".end s"),
    "pex/comp4_pex.spice": (r"^(C\d+ \S+ \S+ [0-9.]+)f$", r"\1q"),
    "pex/check/comp4.ext": (r'^(cap "\S+" "\S+" [0-9.]+)$', r"\1x"),
    "pex/netgen/comp4_pex_lvs.out": (r"^(Number of nets: \d+)", r"\1x"),
}


@pytest.fixture(scope="module")
def flow(spec, tmp_path_factory):
    """The whole layout flow of comp4 in a temp build folder, plus the extracted bench's hand-over file."""
    from drsar.flow import drc, guardring, lvs, pex
    from drsar.layout import build
    b = tmp_path_factory.mktemp("flow") / "build"
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("DRSAR_BUILD", str(b))
        build.write_gds(CELL)
        assert lvs.main(spec, CELL) == 0       # writes the reference the other steps read
        with ThreadPoolExecutor(max_workers=2) as ex:
            codes = list(ex.map(lambda step: step.main(spec, CELL), (drc, pex)))
        assert codes == [0, 0]
        assert guardring.main(spec, CELL) == 0
        p = json.loads((b / CELL / "pex" / "pex.json").read_text())
        bench = {"cell": CELL, "view": "extracted", "netlist": p["netlist"], "netlist_sha256": p["netlist_sha256"]}
        (b / CELL / "bench").mkdir()
        (b / CELL / "bench" / "extracted.json").write_text(json.dumps(bench))
    return b


@pytest.fixture
def build(flow, tmp_path, monkeypatch):
    """A copy of the clean build folder, which the chain reads (DRSAR_BUILD)."""
    b = tmp_path / "build"
    shutil.copytree(flow, b)
    monkeypatch.setenv("DRSAR_BUILD", str(b))
    return b / CELL


def failing(res: dict) -> set[str]:
    return {t for t, probs in res.items() if probs}


def summary_path(build: Path, name: str) -> Path:
    return build / chain.SUMMARIES[name]


def set_in_summary(build: Path, name: str, keys: tuple, value) -> None:
    p = summary_path(build, name)
    data = json.loads(p.read_text())
    d = data
    for k in keys[:-1]:
        d = d[k]
    d[keys[-1]] = value
    p.write_text(json.dumps(data))


def rehash(build: Path, report: str) -> None:
    """Make the summary's recorded sha256 match the (damaged) report, as a forger would: only parsing can tell."""
    name, keys, _ = REPORTS[report]
    set_in_summary(build, name, keys[:-1] + (f"{keys[-1]}_sha256",), sha256_file(build / report))
    if report == "pex/comp4_pex.spice":
        bench = build / chain.BENCH
        bench.write_text(json.dumps({**json.loads(bench.read_text()), "netlist_sha256": sha256_file(build / report)}))


def test_slow_chain_clean_passes_every_term(spec, build):
    res = chain.verify(spec, CELL)
    assert set(res) == set(chain.TERMS)
    assert failing(res) == set(), res


def test_slow_chain_reports_keep_their_paths_and_hashes(build):
    for report, (name, keys, _) in REPORTS.items():
        data = json.loads(summary_path(build, name).read_text())
        for k in keys[:-1]:
            data = data[k]
        assert data[keys[-1]] == f"build/{CELL}/{report}"
        assert data[f"{keys[-1]}_sha256"] == sha256_file(build / report)
    gds_sha = sha256_file(build / f"{CELL}.gds")
    for name in chain.SUMMARIES:
        assert json.loads(summary_path(build, name).read_text())["gds_sha256"] == gds_sha


@pytest.mark.parametrize("report", sorted(REPORTS))
def test_slow_chain_report_cut_to_half_fails(spec, build, report):
    p = build / report
    p.write_bytes(p.read_bytes()[: p.stat().st_size // 2])
    res = chain.verify(spec, CELL)
    assert REPORTS[report][2] in failing(res), res


@pytest.mark.parametrize("report", PARSED)
def test_slow_chain_report_cut_to_half_fails_even_with_its_hash_updated(spec, build, report):
    p = build / report
    p.write_bytes(p.read_bytes()[: p.stat().st_size // 2])
    rehash(build, report)
    res = chain.verify(spec, CELL)
    assert REPORTS[report][2] in failing(res), res


@pytest.mark.parametrize("report", sorted(REPORTS))
def test_slow_chain_report_with_a_line_garbled_fails(spec, build, report):
    p = build / report
    lines = p.read_text().splitlines(keepends=True)
    i = len(lines) // 2
    lines[i] = "#" + lines[i][1:] if lines[i].strip() else "garbled\n"
    p.write_text("".join(lines))
    res = chain.verify(spec, CELL)
    assert REPORTS[report][2] in failing(res), res


@pytest.mark.parametrize("report", sorted(DECISIVE))
def test_slow_chain_decisive_line_garbled_fails_even_with_its_hash_updated(spec, build, report):
    p = build / report
    pattern, repl = DECISIVE[report]
    text, n = re.subn(pattern, repl, p.read_text(), count=1, flags=re.M)
    assert n == 1, f"{pattern} not in {report}"
    p.write_text(text)
    rehash(build, report)
    res = chain.verify(spec, CELL)
    assert REPORTS[report][2] in failing(res), res


@pytest.mark.parametrize("name, keys, value, term", [
    ("drc", ("magic", "count_total"), 1, "magic_drc"),
    ("drc", ("magic", "errors"), 3, "magic_drc"),
    ("drc", ("klayout", "rules"), {"m1.2": 1}, "klayout_drc"),
    ("drc", ("klayout", "flags"), ["feol", "beol"], "klayout_drc"),
    ("lvs", ("netgen", "match"), False, "lvs"),
    ("lvs", ("netgen", "devices"), [21, 20], "lvs"),
    ("lvs", ("pass",), False, "lvs"),
    ("lvs", ("port_order", "extracted"), ["VSS", "VDD"], "port_order"),
    ("guardring", ("enclosed",), 14, "guard_ring"),
    ("guardring", ("ring", "on_vss"), False, "guard_ring"),
    ("pex", ("plausibility", "ok"), False, "extraction"),
    ("pex", ("capacitors",), 1, "extraction"),
    ("pex", ("netgen", "final"), "Netlists do not match.", "extraction"),
    ("pex", ("nfet_bodies", "ok"), False, "guard_ring"),
])
def test_slow_chain_summary_disagreeing_with_its_reports_fails(spec, build, name, keys, value, term):
    set_in_summary(build, name, keys, value)
    assert term in failing(chain.verify(spec, CELL))


@pytest.mark.parametrize("name", sorted(chain.SUMMARIES))
def test_slow_chain_missing_summary_fails_its_terms_and_the_chain(spec, build, name):
    summary_path(build, name).unlink()
    res = chain.verify(spec, CELL)
    assert set(chain.STEP_TERMS[name]) | {"chain"} <= failing(res), res


@pytest.mark.parametrize("report", sorted(REPORTS))
def test_slow_chain_missing_report_fails(spec, build, report):
    (build / report).unlink()
    assert REPORTS[report][2] in failing(chain.verify(spec, CELL))


def test_slow_chain_missing_gds_or_bench_fails(spec, build):
    (build / chain.BENCH).unlink()
    assert failing(chain.verify(spec, CELL)) == {"chain"}
    (build / f"{CELL}.gds").unlink()
    assert "guard_ring" in failing(chain.verify(spec, CELL))


def short_between_pins(gds: Path, a: str, b: str) -> None:
    """A metal1 bar drawn between the texts of two pins (found by their text), in place."""
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == CELL)
    (xa, ya), (xb, yb) = (next(l.origin for l in top.labels if l.text == t) for t in (a, b))
    top.add(gdstk.rectangle((min(xa, xb) - 0.1, min(ya, yb) - 0.1), (max(xa, xb) + 0.1, max(ya, yb) + 0.1),
                            layer=68, datatype=20))
    lib.write_gds(str(gds), timestamp=E.TIMESTAMP)


def test_slow_chain_short_drawn_after_the_flow_fails(spec, build):
    """The damage `drsar signoff` passed: a short drawn into the GDS after `drsar lvs`."""
    short_between_pins(build / f"{CELL}.gds", "INP", "INN")
    res = chain.verify(spec, CELL)
    assert "chain" in failing(res)
    for step in chain.SUMMARIES:
        assert any(p.startswith(f"{step}.json judged a GDS") for p in res["chain"]), res["chain"]


def test_slow_chain_ring_contacts_removed_after_the_flow_fail(spec, build):
    gds = build / f"{CELL}.gds"
    E.side_contacts_removed(gds, gds, CELL, "right")
    res = chain.verify(spec, CELL)
    assert {"chain", "guard_ring"} <= failing(res), res


def zero_caps(path: Path) -> None:
    path.write_text(re.sub(r"^(C\S+ \S+ \S+) \S+$", r"\1 0", path.read_text(), flags=re.M))


def test_slow_chain_every_capacitor_zeroed_fails(spec, build):
    """The damage the extracted bench and signoff passed: every C of the extracted netlist set to 0."""
    zero_caps(build / "pex" / f"{CELL}_pex.spice")
    assert {"extraction", "chain"} <= failing(chain.verify(spec, CELL))


def test_slow_chain_every_capacitor_zeroed_fails_even_with_every_hash_updated(spec, build):
    """With pex.json and the bench's hashes made to match the zeroed netlist, the links hold; the per-net
    capacitance against the check extraction does not."""
    zero_caps(build / "pex" / f"{CELL}_pex.spice")
    rehash(build, "pex/comp4_pex.spice")
    res = chain.verify(spec, CELL)
    assert "chain" not in failing(res) and "extraction" in failing(res), res
    assert any("has zero capacitance" in p for p in res["extraction"])


def test_slow_chain_bench_on_another_netlist_fails(spec, build):
    bench = build / chain.BENCH
    bench.write_text(json.dumps({**json.loads(bench.read_text()), "netlist_sha256": "0" * 64}))
    assert failing(chain.verify(spec, CELL)) == {"chain"}


def test_slow_chain_reference_other_than_the_current_source_fails(spec, build, monkeypatch):
    from drsar import netlist
    real = netlist.render_cell
    monkeypatch.setattr(netlist, "render_cell", lambda cell: real(cell) + "* another source\n")
    res = chain.verify(spec, CELL)
    assert failing(res) == {"chain"} and sum("reference other than" in p for p in res["chain"]) == 2, res
