"""Parsers of the sign-off flow (drsar.flow): each report, garbled, truncated or missing, must fail with a clear
message (DrsarError), never read as zero errors or a match. Fast: no tool runs here (see test_flow_gates.py)."""
from __future__ import annotations

import json
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

from drsar.errors import DrsarError
from drsar import netlist
from drsar.flow import drc, guardring, lvs, magic, pex
from drsar.layout import tech as T

CASES = Path(__file__).parent / "cases"


def case(name: str) -> str:
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------------------------ Magic DRC
def test_magic_count_parsed():
    assert drc.parse_magic_count(case("flow_magic_drc_count_errors.txt")) == 2
    assert drc.parse_magic_count("x\nDRSAR_COUNT_BEGIN\nTotal DRC errors found: 0\nDRSAR_COUNT_END\n") == 0


@pytest.mark.parametrize("text, why", [
    ("No errors found.\n", "no count section"),
    ("DRSAR_COUNT_BEGIN\nTotal DRC errors found: 3\n", "no count section"),          # truncated
    ("DRSAR_COUNT_BEGIN\nDRSAR_COUNT_END\n", "0 'Total DRC errors found' lines"),      # line missing
    ("DRSAR_COUNT_BEGIN\nTotal DRC errors found: many\nDRSAR_COUNT_END\n", "unparsed line"),
    ("DRSAR_COUNT_BEGIN\nTotal DRC errors found: 0\nSegmentation fault\nDRSAR_COUNT_END\n", "unparsed line"),
    ("DRSAR_COUNT_BEGIN\nTotal DRC errors found: 0\nTotal DRC errors found: 0\nDRSAR_COUNT_END\n", "2 'Total"),
])
def test_magic_count_garbled_fails(text, why):
    with pytest.raises(DrsarError, match=why):
        drc.parse_magic_count(text)


def test_magic_listall_parsed():
    boxes, rules = drc.parse_listall(case("flow_magic_listall_errors.txt"))
    assert boxes == 6 and rules == {"Metal1 spacing < 0.14um (met1.2)": 6}
    assert drc.parse_listall("END\n") == (0, {})


@pytest.mark.parametrize("cut", ["truncated", "garbled", "count", "empty", "after-end", "bad-box"])
def test_magic_listall_garbled_fails(cut):
    text = case("flow_magic_listall_errors.txt")
    if cut == "truncated":
        text = text.replace("END\n", "")
    elif cut == "garbled":
        text = text.replace("BOX\t232 202 240 214", "B0X 232 202 240 214")
    elif cut == "count":
        text = text.replace("RULE\t6", "RULE\t7")
    elif cut == "empty":
        text = ""
    elif cut == "after-end":
        text += "BOX\t1 2 3 4\n"
    else:
        text = text.replace("BOX\t232 202 240 214", "BOX\t232 202 240")
    with pytest.raises(DrsarError):
        drc.parse_listall(text)


@pytest.mark.parametrize("count, areas", [(2, 6), (6, 2), (0, 1), (1, 0)])
def test_magic_errors_is_the_greater_of_count_and_listall(monkeypatch, tmp_path, count, areas):
    """Magic's `drc count` and `drc listall` can disagree: the reported figure is the greater, in both orders."""
    def fake_run(spec, body, rundir, name, timeout=0):
        lines = "".join(f"BOX\t{i} 0 {i + 1} 1\n" for i in range(areas))
        (rundir / "magic_listall.txt").write_text((f"RULE\t{areas}\tsome rule\n" if areas else "") + lines + "END\n")
        out = f"DRSAR_COUNT_BEGIN\nTotal DRC errors found: {count}\nDRSAR_COUNT_END\nDRSAR_DONE\n"
        (rundir / f"{name}.log").write_text(out)
        return out
    monkeypatch.setattr(magic, "run", fake_run)
    monkeypatch.setattr(magic, "load_gds", lambda gds, cell: "")
    res = drc.run_magic({}, tmp_path / "x.gds", "x", tmp_path)
    assert res["errors"] == max(count, areas)


# --------------------------------------------------------------------------------------------- KLayout DRC
def test_lyrdb_counts_items():
    assert drc.parse_lyrdb(CASES / "flow_klayout_mr_clean_lyrdb.xml", "inv") == (0, {})
    assert drc.parse_lyrdb(CASES / "flow_klayout_mr_errors_lyrdb.xml", "inv") == (1, {"m1.2": 1})


@pytest.mark.parametrize("cut", ["missing", "truncated", "no-items", "not-rdb", "other-cell", "empty"])
def test_lyrdb_garbled_fails(tmp_path, cut):
    text = case("flow_klayout_mr_errors_lyrdb.xml")
    p = tmp_path / "r.lyrdb"
    cell = "inv"
    if cut == "truncated":
        p.write_text(text[: len(text) // 2])
    elif cut == "no-items":
        start, end = text.index(" <items>"), text.index("</items>") + len("</items>")
        p.write_text(text[:start] + text[end:])
    elif cut == "not-rdb":
        p.write_text("<html><body>error</body></html>")
    elif cut == "other-cell":
        p.write_text(text)
        cell = "comp4"
    elif cut == "empty":
        p.write_text("")
    with pytest.raises(DrsarError):
        drc.parse_lyrdb(p, cell)


def test_klayout_flags_come_from_the_specification():
    from drsar import spec as specmod
    spec = specmod.load()
    assert drc.klayout_flags(spec) == spec["layout"]["klayout_mr_flags"]
    for bad in ([], "feol", ["feol", "x; rm"]):
        with pytest.raises(DrsarError):
            drc.klayout_flags({"layout": {"klayout_mr_flags": bad}})


# ---------------------------------------------------------------------------------------------------- netgen
def test_netgen_report_clean_matches():
    rep = lvs.parse_report(case("flow_netgen_ok.out.txt"))
    assert rep["match"] and not any(rep[k] for k in lvs.BAD_LINES)
    assert lvs.own_black_boxes(rep["black_box"]) == []
    js = lvs.parse_json(json.loads(case("flow_netgen_ok.json")), "inv")
    assert js["properties"] == js["badnets"] == js["badelements"] == 0 and js["pins_equal"]


@pytest.mark.parametrize("kind, flag", [("w", "property_errors"), ("short", "no_match"), ("pin", "pin_failure")])
def test_netgen_report_failures_read(kind, flag):
    rep = lvs.parse_report(case(f"flow_netgen_{kind}.out.txt"))
    assert rep[flag]
    js = lvs.parse_json(json.loads(case(f"flow_netgen_{kind}.json")), "inv")
    if kind == "w":
        assert rep["match"] and js["properties"] == 1   # netgen says "match uniquely" AND property errors
    if kind == "short":
        assert not rep["match"] and js["badnets"] > 0
    if kind == "pin":
        assert not rep["match"] and not js["pins_equal"]


@pytest.mark.parametrize("cut", ["truncated", "empty", "garbage"])
def test_netgen_report_garbled_fails(cut):
    text = case("flow_netgen_ok.out.txt")
    text = {"truncated": text[: text.index("Final result")], "empty": "", "garbage": "\x00\x01 netgen\n"}[cut]
    with pytest.raises(DrsarError, match="Final result"):
        lvs.parse_report(text)


@pytest.mark.parametrize("cut", ["truncated", "not-list", "empty-list", "no-top", "no-badnets", "bad-pins"])
def test_netgen_json_garbled_fails(tmp_path, cut):
    text = case("flow_netgen_ok.json")
    data = json.loads(text)
    p = tmp_path / "lvs.json"
    if cut == "truncated":
        p.write_text(text[: len(text) // 2])
    else:
        if cut == "not-list":
            data = {"name": ["inv", "inv"]}
        elif cut == "empty-list":
            data = []
        elif cut == "no-top":
            data = [e for e in data if "name" not in e]
        elif cut == "no-badnets":
            del data[-1]["badnets"]
        else:
            data[-1]["pins"] = ["OUT"]
        p.write_text(json.dumps(data))
    with pytest.raises(DrsarError):
        lvs.read_json(p, "inv")


def test_netgen_json_missing_fails(tmp_path):
    with pytest.raises(DrsarError, match="missing"):
        lvs.read_json(tmp_path / "none.json", "inv")


def test_black_boxes_of_own_cells_fail():
    kit = "Circuit 1 cell sky130_fd_pr__nfet_01v8 and Circuit 2 cell sky130_fd_pr__nfet_01v8 are black boxes."
    own = "Circuit 1 cell comp4_half and Circuit 2 cell comp4_half are black boxes."
    assert lvs.own_black_boxes([kit]) == []
    assert lvs.own_black_boxes([kit, own]) == [own]
    assert lvs.own_black_boxes(["treated as a black box"]) == ["treated as a black box"]


def test_subckt_ports_read_as_written():
    text = ".subckt comp4 VDD VSS CLK\n+ INP INN\n+ OUTP OUTN READY\nX1 a b c d m w=1\n.ends\n"
    assert netlist.subckt_ports(text, "comp4", "t") == ["VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN", "READY"]
    with pytest.raises(DrsarError, match="no '.subckt comp4'"):
        netlist.subckt_ports(".subckt other A B\n.ends\n", "comp4", "t")


# ----------------------------------------------------------------------------------------------- Magic runs
def _fake_tool(monkeypatch, stdout: str, rc: int = 0):
    def fake(cmd, cwd, log=None, timeout=0, stdin=None, check=True, env=None):
        if log is not None:
            log.write_text(stdout)
        return subprocess.CompletedProcess(cmd, rc, stdout, "")
    monkeypatch.setattr(magic.tools, "run", fake)
    monkeypatch.setattr(magic, "magicrc", lambda spec: Path("magicrc"))


@pytest.mark.parametrize("stdout, rc, why", [
    ("Loading...\n", 0, "did not run to its end"),                       # crashed or cut short
    ("DRSAR_ERROR: top cell 'x' is not in y.gds\n", 0, "top cell 'x' is not in"),
    ("DRSAR_DONE\n", 139, "exited 139"),
])
def test_magic_run_failures(monkeypatch, tmp_path, stdout, rc, why):
    _fake_tool(monkeypatch, stdout, rc)
    with pytest.raises(DrsarError, match=why):
        magic.run({}, "puts hello", tmp_path, "t")


def test_magic_run_ok(monkeypatch, tmp_path):
    _fake_tool(monkeypatch, "hello\nDRSAR_DONE\n")
    assert "hello" in magic.run({}, "puts hello", tmp_path, "t")
    assert "DRSAR_ERROR" in (tmp_path / "t.tcl").read_text()


def test_templates_fill_every_token():
    with pytest.raises(DrsarError, match="tokens"):
        magic.render("drc.tcl")
    with pytest.raises(DrsarError, match="missing"):
        magic.render("no_such_template.tcl")
    with pytest.raises(DrsarError):
        magic.tcl_quote("a}b")


# -------------------------------------------------------------------------------------------------- PEX parse
def test_spice_values():
    assert pex.spice_value("0.04568f") == pytest.approx(4.568e-17)
    assert pex.spice_value("1.2e-15") == pytest.approx(1.2e-15)
    assert pex.spice_value("3p") == pytest.approx(3e-12)
    assert pex.spice_value("2meg") == pytest.approx(2e6)
    for bad in ("abc", "1.2q", "", "f1"):
        with pytest.raises(DrsarError):
            pex.spice_value(bad)


def test_caps_per_net():
    text = "* x\n.subckt a P Q\nC0 P Q 1f\nC1 P.t0 VSS 2f\nC2 Q.n1 Q 5f\nR0 P P.t0 10\n.ends\n"
    caps = pex.parse_caps(text, "t")
    assert pex.per_net(caps) == pytest.approx({"P": 3e-15, "Q": 1e-15, "VSS": 2e-15})
    assert pex.total(caps) == pytest.approx(8e-15)
    assert pex.count_elements(text, "R") == 1
    with pytest.raises(DrsarError, match="unparsed"):
        pex.parse_caps("C0 P Q\n", "t")
    with pytest.raises(DrsarError, match="unparsed"):
        pex.parse_caps("C0 P Q 1.0x\n", "t")


@pytest.mark.parametrize("order", [0, 1])
def test_rc_worst_net_picked_in_both_orders(order):
    base = {"A": 1.0, "B": 2.0}
    other = [{"A": 1.005, "B": 2.5}, {"A": 1.5, "B": 2.01}][order]
    ratio = pex.compare_nets(base, other)
    worst = pex.worst_deviation(ratio)
    assert worst == pytest.approx([0.25, 0.5][order])
    assert pex.compare_nets({"A": 1.0}, {})["A"] == 0.0          # a net lost in RC
    assert pex.worst_deviation(pex.compare_nets({"A": 1.0}, {"A": 1.0, "Z": 1.0})) == float("inf")


def magic_rc_output(tmp: Path, drop_net_names: bool = False) -> tuple[str, str]:
    """Magic's own .ext and extresist .res.ext (before drsar's rewrite) of comp4, drawn by drsar's generator in a
    temporary folder and extracted there (drsar.flow.pex.rc_extraction keeps Magic's files as *.magic); with
    drop_net_names, the texts that only name internal nets (text purpose 5, not pins) are removed first, so Magic
    kills those nets' nodes. Made at test time: extraction output is never committed."""
    from drsar import spec as specmod
    from drsar.layout import build
    gds = build.write_gds("comp4", tmp / "comp4.gds")
    if drop_net_names:
        lib = gdstk.read_gds(str(gds))
        top = next(c for c in lib.cells if c.name == "comp4")
        gone = [lab for lab in top.labels if lab.texttype == 5]
        assert gone, "no internal net names in the layout"
        top.remove(*gone)
        lib.write_gds(str(gds))
    rundir = tmp / "rc"
    pex.rc_extraction(specmod.load(), gds, "comp4", rundir)
    return (rundir / "comp4.ext.magic").read_text(), (rundir / "comp4.res.ext.magic").read_text()


def test_res_ext_rewrite_keeps_each_cap_once(tmp_path):
    """Magic's extresist output of comp4: each rnode carries a share of the net's coupling sum (the double
    count); the rewrite puts the net's substrate cap on the rnodes and removes it from the node line, so each
    net's total is its substrate cap plus its coupling caps, once."""
    ext, res = magic_rc_output(tmp_path)
    new_ext, new_res, rec = pex.rewrite_res_ext(ext, res)
    assert rec["OUTP"]["magic_rnode_sum_aF"] == pytest.approx(rec["OUTP"]["coupling_aF"], rel=1e-5)
    sums: dict[str, float] = {}
    for line in new_res.splitlines():
        f = line.split()
        if f and f[0] == "rnode":
            net = pex.net_of(f[1].strip('"'))
            sums[net] = sums.get(net, 0.0) + float(f[3])
    for net in ("OUTP", "INP", "VDD", "xp"):
        assert sums[net] == pytest.approx(rec[net]["substrate_aF"], rel=1e-5)
    for line in new_ext.splitlines():
        f = line.split()
        if f and f[0] == "node":
            assert f[3] == "0"
    assert [l for l in new_ext.splitlines() if l.startswith("cap ")] == \
        [l for l in ext.splitlines() if l.startswith("cap ")]


def records(*recs: tuple) -> str:
    """Text in the record grammar of Magic's .ext / .res.ext files, composed here by the test (not written by Magic):
    one line per record, its keyword then its fields; a name is quoted as Magic quotes it."""
    return "".join(" ".join(f'"{v}"' if isinstance(v, Name) else str(v) for v in rec) + "\n" for rec in recs)


class Name(str):
    """A net or node name: records() writes it quoted."""


def test_res_ext_rewrite_renames_a_killed_net():
    a, a0, at, out = Name("a_1#"), Name("a_1#.n0"), Name("a_1#.t0"), Name("OUT")
    ext = records(("node", a, 10, 100, 0, 0, "p", 0, 0), ("node", out, 10, 50, 90, 90, "m1", 0, 0),
                  ("cap", a, out, 40))
    res = records(("rnode", a0, 0, 30, 1, 1, 0), ("rnode", at, 0, 10, 50, 50, 0), ("resist", a0, at, 100),
                  ("killnode", a), ("device", "msubckt", "m", 0, 0, 1, 1, "", at, Name("x"), 2, 0, Name("y"), 1,
                                    "1,1", Name("z"), 1, "1,1"))
    new_ext, new_res, rec = pex.rewrite_res_ext(ext, res)
    assert rec["a_1#"]["killed"] and rec["a_1#"]["renamed"]
    assert "killnode" not in new_res
    assert 'rnode "a_1#" 0 75 1 1 0' in new_res and 'rnode "a_1#.t0" 0 25 50 50 0' in new_res
    assert 'resist "a_1#" "a_1#.t0" 100' in new_res
    assert 'node "a_1#" 10 0 0 0' in new_ext and 'cap "a_1#" "OUT" 40' in new_ext


def test_res_ext_rewrite_real_killed_net(tmp_path):
    """Magic's extresist output of comp4 with its internal nets' names removed: Magic kills the nodes of those
    nets (naming their subnodes <node>.tK), which drops their substrate and coupling caps; the rewrite gives the
    nearest subnode of each the net's name back, so the coupling caps of the .ext stay, once."""
    ext, res = magic_rc_output(tmp_path, drop_net_names=True)
    killed = [line.split('"')[1] for line in res.splitlines() if line.startswith("killnode ")]
    new_ext, new_res, rec = pex.rewrite_res_ext(ext, res)
    assert "killnode" not in new_res
    checked = 0
    for name in killed:
        stem = name.rstrip("#")
        subnodes = [l for l in res.splitlines() if l.startswith(f'rnode "{stem}.')]
        if len(subnodes) < 2:
            continue
        assert rec[name]["killed"] and rec[name]["renamed"] and rec[name]["subnodes"] == len(subnodes)
        assert f'rnode "{name}"' in new_res
        caps = [float(l.split()[3]) for l in new_res.splitlines() if l.startswith(f'rnode "{stem}')]
        assert sum(caps) == pytest.approx(rec[name]["substrate_aF"], rel=1e-5)
        assert pex.net_of(f"{stem}.t1", {name: 1}) == name
        checked += 1
    assert checked >= 1, f"no killed net with two or more subnodes among {killed}"
    assert pex.net_of("OUTP.n3") == "OUTP"


@pytest.mark.parametrize("res", [records(("bogus", "line")), records(("rnode", Name("x.n0"), 0)),
                                 records(("rnode", "x.n0", 0, 1, 2, 3, 0)),
                                 records(("rnode", Name("nonet.n0"), 0, 1, 2, 3, 0))])
def test_res_ext_garbled_fails(res):
    with pytest.raises(DrsarError):
        pex.rewrite_res_ext(records(("node", Name("x"), 1, 2, 3, 4, "m1")), res)


# ------------------------------------------------------------------------------- extracted netlist and .ext
def inv_netlist() -> str:
    """An extracted-netlist-shaped subcircuit of an inverter with four capacitors, composed here by the test (not
    written by Magic or ngspice): the grammar drsar.flow.pex.parse_netlist reads."""
    devices = [("X0", "Y A VSS VSS", "sky130_fd_pr__nfet_01v8"), ("X1", "Y A VDD VDD", "sky130_fd_pr__pfet_01v8")]
    caps = [("C0", "A Y", "0.1f"), ("C1", "Y VSS", "0.2f"), ("C2", "A VSS", "0.3f"), ("C3", "VDD VSS", "1f")]
    lines = ["* inverter composed by tests/test_flow_parsers.py", "", ".subckt inv VDD VSS A Y"]
    lines += [f"{n} {nets} {m} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15" for n, nets, m in devices]
    lines += [f"{n} {nets} {v}" for n, nets, v in caps]
    return "\n".join(lines + [".ends", ""])


def inv_ext() -> str:
    """The inverter's node and capacitance records in the .ext grammar (composed by records(), not by Magic):
    node caps 150, 100 and 500 aF x scale, a 50 aF coupling cap, VSS the substrate."""
    return records(("scale", 1000, 2, 500000), ("port", Name("A"), 1, 0, 0, 1, 1, "m1"),
                   ("node", Name("A"), 0, 150, 0, 0, "m1", 0, 0), ("node", Name("Y"), 0, 100, 1, 1, "m1", 0, 0),
                   ("node", Name("VDD"), 0, 500, 2, 2, "m1", 0, 0),
                   ("substrate", Name("VSS"), 0, 0, 3, 3, "m1", 0, 0), ("cap", Name("A"), Name("Y"), 50),
                   ("device", "msubckt", "sky130_fd_pr__nfet_01v8", 0, 0, 1, 1, "l=30", "w=84", Name("VSS"),
                    Name("A"), 60, 0, Name("Y"), 84, "1,1", Name("VSS"), 84, "1,1"))


NETLIST = inv_netlist()
EXT = inv_ext()


def test_netlist_parsed_strictly():
    n = pex.parse_netlist(NETLIST, "inv", "t")
    assert n["ports"] == ["VDD", "VSS", "A", "Y"] and len(n["caps"]) == 4
    assert n["devices"][0] == ("X0", ["Y", "A", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8")
    assert pex.routed_nets(n["ports"], n["devices"]) == {"VDD", "VSS", "A", "Y"}
    assert pex.off_body(n["devices"]) == []
    moved = NETLIST.replace("X0 Y A VSS VSS", "X0 Y A VSS VDD")
    assert pex.off_body(pex.parse_netlist(moved, "inv", "t")["devices"]) == ["X0 body VDD"]


@pytest.mark.parametrize("cut", ["half", "no-ends", "no-newline", "garbled-value", "garbled-line", "after-ends",
                                 "other-cell"])
def test_netlist_truncated_or_garbled_fails(cut):
    text = {"half": NETLIST[: len(NETLIST) // 2], "no-ends": NETLIST.replace(".ends\n", ""),
            "no-newline": NETLIST[:-1], "garbled-value": NETLIST.replace("C1 Y VSS 0.2f", "C1 Y VSS 0.2q"),
            "garbled-line": NETLIST.replace("X1 Y A", "#1 Y A"), "after-ends": NETLIST + "X9 a b c d m\n",
            "other-cell": NETLIST.replace(".subckt inv", ".subckt x")}[cut]
    with pytest.raises(DrsarError):
        pex.parse_netlist(text, "inv", "t")


def test_ext_per_net_totals():
    """Node caps count for the node and the substrate, coupling caps for both nets, in aF times the cap scale."""
    tot = pex.read_ext(EXT)
    assert tot == pytest.approx({"A": 400e-18, "Y": 300e-18, "VDD": 1000e-18, "VSS": 1500e-18})


@pytest.mark.parametrize("cut", ["half", "unknown", "short-node", "number", "no-scale", "no-newline", "no-sub"])
def test_ext_truncated_or_garbled_fails(cut):
    text = {"half": EXT[: len(EXT) // 2], "unknown": EXT + "bogus 1 2\n",
            "short-node": EXT.replace('node "Y" 0 100 1 1 m1 0 0', 'node "Y" 0 100'),
            "number": EXT.replace('cap "A" "Y" 50', 'cap "A" "Y" 5O'),
            "no-scale": EXT.replace("scale 1000 2 500000\n", ""), "no-newline": EXT[:-1],
            "no-sub": EXT.replace('substrate "VSS"', 'node "VSS"')}[cut]
    with pytest.raises(DrsarError):
        pex.read_ext(text)


def test_plausible_netlist_against_ext():
    n = pex.parse_netlist(NETLIST, "inv", "t")
    nets = pex.per_net(n["caps"])
    routed = pex.routed_nets(n["ports"], n["devices"])
    assert pex.plausibility(nets, dict(nets), routed)["ok"]
    zeroed = re.sub(r" [0-9.]+f$", " 0", NETLIST, flags=re.M)
    res = pex.plausibility(pex.per_net(pex.parse_netlist(zeroed, "inv", "t")["caps"]), dict(nets), routed)
    assert not res["ok"] and sum("zero capacitance" in x for x in res["problems"]) == 4


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("scale, ok", [(1.0, True), (pex.PLAUSIBLE_FACTOR * 0.999, True),
                                       (pex.PLAUSIBLE_FACTOR * 1.001, False),
                                       (1 / pex.PLAUSIBLE_FACTOR * 1.001, True),
                                       (1 / pex.PLAUSIBLE_FACTOR / 1.001, False)])
def test_plausibility_factor_edges_and_extremes_in_both_orders(order, scale, ok):
    """One net scaled against the check extraction: inside the factor passes, just past it fails, on either
    side; the least and greatest ratios are reported whichever net carries the change."""
    check = {"P": 1e-15, "Q": 2e-15}
    name = ["P", "Q"][order]
    res = pex.plausibility({**check, name: check[name] * scale}, check, {"P", "Q"})
    assert res["ok"] is ok
    assert res["least_ratio"] == pytest.approx(min(1.0, scale))
    assert res["greatest_ratio"] == pytest.approx(max(1.0, scale))


def test_plausibility_missing_or_extra_net_fails():
    check = {"P": 1e-15, "Q": 2e-15}
    assert not pex.plausibility({"P": 1e-15}, check, set())["ok"]
    assert not pex.plausibility({**check, "R": 1e-15}, check, set())["ok"]
    assert not pex.plausibility(dict(check), {"P": 1e-15, "Q": 0.0}, set())["ok"]
    assert not pex.plausibility({}, {}, {"VDD"})["ok"]


# ------------------------------------------------------------------------------- report re-reading helpers
def test_netgen_report_count_lines():
    rep = lvs.parse_report(case("flow_netgen_ok.out.txt"))
    assert rep["devices"] == [2, 2] and rep["nets"] == [4, 4]
    line = next(l for l in case("flow_netgen_ok.out.txt").splitlines() if l.startswith("Number of devices"))
    for bad in ("Number of devices: 2 |Number of devices: two", "Number of devices: 2"):
        with pytest.raises(DrsarError, match="unparsed line"):
            lvs.parse_report(case("flow_netgen_ok.out.txt").replace(line, bad))
    with pytest.raises(DrsarError, match="no 'Number of nets:'"):
        lvs.parse_report(re.sub(r"Number of nets.*\n", "", case("flow_netgen_ok.out.txt")))


def test_netgen_record_report_and_json_of_other_runs_fail(tmp_path):
    files = {"report": tmp_path / "r.out", "json": tmp_path / "r.json", "log": tmp_path / "r.log"}
    files["report"].write_text(case("flow_netgen_ok.out.txt"))
    files["log"].write_text("netgen log\n")
    data = json.loads(case("flow_netgen_ok.json"))
    files["json"].write_text(json.dumps(data))
    rec = lvs.netgen_record(files, "inv")
    assert lvs.netgen_ok(rec) and rec["devices"] == [2, 2]
    data[-1]["nets"] = [5, 5]
    files["json"].write_text(json.dumps(data))
    with pytest.raises(DrsarError, match="disagree on the number of nets"):
        lvs.netgen_record(files, "inv")
    files["log"].unlink()
    with pytest.raises(DrsarError, match="log missing"):
        lvs.netgen_record(files, "inv")


def test_magic_drc_log_must_show_the_script_finished(tmp_path):
    listall, log = tmp_path / "l.txt", tmp_path / "m.log"
    listall.write_text("END\n")
    body = "DRSAR_COUNT_BEGIN\nTotal DRC errors found: 0\nDRSAR_COUNT_END\n"
    log.write_text(body + "DRSAR_DONE\n")
    assert drc.read_magic(listall, log)["errors"] == 0
    log.write_text(body)
    with pytest.raises(DrsarError, match="DRSAR_DONE"):
        drc.read_magic(listall, log)


def test_chain_paths_and_messages(tmp_path, monkeypatch):
    from drsar.flow import chain
    monkeypatch.setenv("DRSAR_BUILD", str(tmp_path / "b"))
    assert chain.resolve("build/comp4/x.json") == tmp_path / "b" / "comp4" / "x.json"
    assert chain.short(f"gone: {tmp_path / 'b' / 'comp4'}") == "gone: build/comp4"
    for bad in (None, "", 3):
        with pytest.raises(DrsarError):
            chain.resolve(bad)
    assert chain.disagreements({"a": 1, "b": 2}, {"a": 1, "b": 3}, "s") == ["s.b is 3 but the report gives 2"]
    assert chain.disagreements({"a": 1}, {}, "s") == ["s has no 'a' (the report gives 1)"]


# ---------------------------------------------------------------------------------------------- guard ring
def _cuts(lo: float, hi: float, gap: float) -> list[float]:
    """Cut centres along [lo, hi] whose longest stretch without a cut (ends included) is exactly `gap`."""
    out, k = [], 1
    while lo + k * gap < hi - 1e-9:
        out.append(round(lo + k * gap, 4))
        k += 1
    return out


def _ring(x0, y0, x1, y1, w=0.4, gap=0.5, met1=False, skip=()) -> list[gdstk.Polygon]:
    """A p-tap ring (tap, psdm, li1, licon cuts; with met1: metal1 and mcon cuts too) with cut centres `gap` apart
    along each side of its hole; the sides in `skip` get no cuts."""
    outer, inner = gdstk.rectangle((x0, y0), (x1, y1)), gdstk.rectangle((x0 + w, y0 + w), (x1 - w, y1 - w))
    band = gdstk.boolean(outer, inner, "not")
    out = gdstk.boolean(band, [], "or", layer=65, datatype=44) + gdstk.boolean(band, [], "or", layer=67, datatype=20)
    out += gdstk.boolean(gdstk.offset(band, 0.125), [], "or", layer=94, datatype=20)
    centres = {"bottom": [(x, y0 + w / 2) for x in _cuts(x0 + w, x1 - w, gap)],
               "top": [(x, y1 - w / 2) for x in _cuts(x0 + w, x1 - w, gap)],
               "left": [(x0 + w / 2, y) for y in _cuts(y0 + w, y1 - w, gap)],
               "right": [(x1 - w / 2, y) for y in _cuts(y0 + w, y1 - w, gap)]}
    layers = [T.LICON] + ([T.MCON] if met1 else [])
    if met1:
        out += gdstk.boolean(band, [], "or", layer=68, datatype=20)
    for side, pts in centres.items():
        for (x, y) in (pts if side not in skip else []):
            for layer, dt in layers:
                out.append(gdstk.rectangle((x - 0.085, y - 0.085), (x + 0.085, y + 0.085), layer=layer, datatype=dt))
    return out


def _ring_lib(path: Path, cut: bool = False, outside: bool = False, order: int = 0, gap: float = 0.5,
              met1: bool = False, skip: tuple = (), labels: tuple = ("VSS",)) -> Path:
    """A synthetic layout for the guard-ring check: two device diffusions, a small p-tap ring around one of
    them and a large ring around both (listed in `order`), both with the texts `labels` on their li1."""
    lib = gdstk.Library()
    c = lib.new_cell("top")
    c.add(gdstk.rectangle((0, 0), (1, 1), layer=65, datatype=20), gdstk.rectangle((3, 0), (4, 1), layer=65, datatype=20))
    small = _ring(-1, -1, 2, 2)
    big = _ring(-2, -2, 6 if not outside else 3.5, 3, gap=gap, met1=met1, skip=skip)
    for group in ([small, big] if order == 0 else [big, small]):
        c.add(*group)
    for i, text in enumerate(labels):
        for x0, y0 in ((-1, -1), (-2, -2)):
            c.add(gdstk.Label(text, (x0 + 0.2 + i * 0.4, y0 + 0.2), layer=67, texttype=5))
    if cut:   # one side of the big ring cut through
        taps = [p for p in c.polygons if (p.layer, p.datatype) == T.TAP]
        for p in taps:
            c.remove(p)
        c.add(*gdstk.boolean(taps, gdstk.rectangle((5.0, 0.2), (6.5, 0.6)), "not", layer=65, datatype=44))
    lib.write_gds(str(path))
    return path


@pytest.mark.parametrize("order", [0, 1])
def test_guardring_best_ring_in_both_orders(tmp_path, order):
    res = guardring.check(_ring_lib(tmp_path / "r.gds", order=order), "top")
    assert res["rings"] == 2 and res["devices"] == 2 and res["enclosed"] == 2 and res["pass"], res["detail"]


@pytest.mark.parametrize("kind", ["cut", "outside"])
def test_guardring_open_or_short_ring_fails(tmp_path, kind):
    res = guardring.check(_ring_lib(tmp_path / "r.gds", cut=kind == "cut", outside=kind == "outside"), "top")
    assert not res["pass"] and res["enclosed"] == 1 and res["devices"] == 2


@pytest.mark.parametrize("met1", [False, True])
@pytest.mark.parametrize("past", [0.0, 0.005])
def test_guardring_contact_pitch_edge(tmp_path, met1, past):
    """Cuts exactly MAX_PITCH apart pass; one grid step (5 nm) more fails (licon alone, and licon with mcon on a
    ring with metal1)."""
    res = guardring.check(_ring_lib(tmp_path / "r.gds", gap=guardring.MAX_PITCH + past, met1=met1), "top")
    sides = res["ring"]["contacts"]["sides"]
    assert set(sides) == ({"licon", "mcon"} if met1 else {"licon"})
    worst = max(s["max_gap_um"] for k in sides.values() for s in k.values())
    assert worst == pytest.approx(guardring.MAX_PITCH + past)
    assert res["pass"] is (past == 0), res["detail"]


@pytest.mark.parametrize("side", guardring.SIDES)
@pytest.mark.parametrize("met1", [False, True])
def test_guardring_side_without_contacts_fails(tmp_path, side, met1):
    res = guardring.check(_ring_lib(tmp_path / "r.gds", met1=met1, skip=(side,)), "top")
    assert not res["pass"] and res["enclosed"] == 2
    assert f"{side} side: 0 licon" in " ".join(res["ring"]["contacts"]["problems"])
    assert res["ring"]["contacts"]["sides"]["licon"][side]["cuts"] == 0


@pytest.mark.parametrize("labels, ok", [(("VSS",), True), (("VDD",), False), ((), False), (("VSS", "VDD"), False)])
def test_guardring_net_must_be_vss_alone(tmp_path, labels, ok):
    res = guardring.check(_ring_lib(tmp_path / "r.gds", labels=labels), "top")
    assert res["pass"] is ok and res["ring"]["labels"] == sorted(labels), res["detail"]


def test_guardring_traces_the_net_through_cuts(tmp_path):
    """A VSS text on metal1 reaches the ring only through an mcon: without the cut the ring is unlabelled."""
    for with_cut, ok in ((True, True), (False, False)):
        p = _ring_lib(tmp_path / "r.gds", labels=())
        lib = gdstk.read_gds(str(p))
        c = lib.cells[0]
        c.add(gdstk.rectangle((-7, -2), (-1.6, -1.6), layer=68, datatype=20),
              gdstk.Label("VSS", (-6.5, -1.8), layer=68, texttype=16))
        if with_cut:
            c.add(gdstk.rectangle((-1.885, -1.885), (-1.715, -1.715), layer=67, datatype=44))
        lib.write_gds(str(p))
        res = guardring.check(p, "top")
        assert res["pass"] is ok and res["ring"]["labels"] == (["VSS"] if ok else []), res["detail"]


def test_guardring_gds_changing_while_read_fails(tmp_path, monkeypatch):
    p = _ring_lib(tmp_path / "r.gds")
    shas = iter(["a" * 64, "b" * 64])
    monkeypatch.setattr(guardring.tools, "sha256_file", lambda path, what="": next(shas))
    with pytest.raises(DrsarError, match="changed while it was read"):
        guardring.check(p, "top")


def test_guardring_tap_without_psdm_is_no_ring(tmp_path):
    p = _ring_lib(tmp_path / "r.gds")
    lib = gdstk.read_gds(str(p))
    c = lib.cells[0]
    for q in [q for q in c.polygons if (q.layer, q.datatype) == T.PSDM]:
        c.remove(q)
    lib.write_gds(str(p))
    res = guardring.check(p, "top")
    assert res["rings"] == 0 and not res["pass"]


def test_guardring_missing_gds_or_cell_fails(tmp_path):
    with pytest.raises(DrsarError, match="not found"):
        guardring.check(tmp_path / "none.gds", "top")
    p = _ring_lib(tmp_path / "r.gds")
    with pytest.raises(DrsarError, match="top cell 'comp4' is not in"):
        guardring.check(p, "comp4")
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(DrsarError):
        guardring.check(bad, "top")


def test_guardring_no_devices_fails(tmp_path):
    lib = gdstk.Library()
    lib.new_cell("top").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    lib.write_gds(str(tmp_path / "e.gds"))
    res = guardring.check(tmp_path / "e.gds", "top")
    assert not res["pass"] and res["devices"] == 0


def test_gds_copy_for_the_tools_and_its_hash(tmp_path, monkeypatch):
    """The tools read a copy of the GDS whose sha256 the report records; a GDS that changes while it is copied,
    or a copy that changes during the run, is an error."""
    from drsar import tools
    gds = tmp_path / "c.gds"
    gds.write_bytes(b"layout bytes")
    copy, sha = magic.snapshot_gds(gds, tmp_path / "run", "c")
    assert copy.read_bytes() == gds.read_bytes() and sha == tools.sha256_file(gds)
    magic.check_unchanged(copy, sha)
    copy.write_bytes(b"other bytes")
    with pytest.raises(DrsarError, match="changed during the run"):
        magic.check_unchanged(copy, sha)
    with pytest.raises(DrsarError, match="own copy"):
        magic.snapshot_gds(copy, tmp_path / "run", "c")
    real = tools.sha256_file
    calls = iter(range(3))
    monkeypatch.setattr(magic.tools, "sha256_file", lambda p, what="": real(p) + str(next(calls)))
    with pytest.raises(DrsarError, match="changed while it was read"):
        magic.snapshot_gds(gds, tmp_path / "run2", "c")
