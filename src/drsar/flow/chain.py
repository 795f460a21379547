"""The sign-off chain of a cell's layout reports: drsar.flow.chain.verify(spec, cell), for drsar signoff.

A summary (drc.json, lvs.json, guardring.json, pex.json under build/<cell>/) is not believed by itself:
- every file it names (Magic's DRC listall report and log, KLayout's lyrdb, netgen's report, JSON and log, the
  extracted netlists, the check extraction's .ext, the netgen setup of the extracted netlist) must still have the
  sha256 the step recorded, is read again with the flow's own strict parsers, and must agree with the summary and
  pass;
- the guard ring is checked again on the current GDS (drsar.flow.guardring), and the extracted netlist's nfet
  bodies are read again (the ring's net in the extracted netlist);
- the chain is followed link by link: the current GDS's sha256 equals the gds_sha256 of every summary (the DRC,
  LVS, ring and PEX verdicts are about this layout); the reference of LVS and PEX is the subcircuit drsar.netlist
  renders now; pex.json's netlist_sha256 equals the extracted netlist's; the extracted bench
  (bench/extracted.json, when the specification signs off the extracted view) names that netlist and its sha256.
A missing file, key or link, an unparsed report or a disagreement is a problem of its term, never a pass.

verify returns {term: [problem, ...]} for every term of TERMS; a term passes when its list is empty."""
from __future__ import annotations

import hashlib
import json
import os
from contextlib import contextmanager
from pathlib import Path
from typing import Any, Iterator

from .. import netlist as netlistmod
from .. import spec as specmod
from .. import tools
from ..errors import DrsarError
from ..netlist import subckt_ports
from ..paths import build_dir, from_rel, repo_root
from . import drc, guardring, lvs, magic, pex

TERMS = ("magic_drc", "klayout_drc", "lvs", "port_order", "guard_ring", "extraction", "chain")
SUMMARIES = {"drc": "drc/drc.json", "lvs": "lvs/lvs.json", "guardring": "guardring/guardring.json",
             "pex": "pex/pex.json"}
STEP_TERMS = {"drc": ("magic_drc", "klayout_drc"), "lvs": ("lvs", "port_order"), "guardring": ("guard_ring",),
              "pex": ("extraction",)}
BENCH = "bench/extracted.json"


class Problems(dict):
    """{term: [problem, ...]}; `with problems.term(t):` turns an error inside into a problem of t."""

    def __init__(self) -> None:
        super().__init__({t: [] for t in TERMS})

    @contextmanager
    def term(self, term: str) -> Iterator[None]:
        try:
            yield
        except DrsarError as exc:
            self[term].append(short(str(exc)))
        except (KeyError, TypeError, ValueError, AttributeError, OSError, UnicodeDecodeError) as exc:
            self[term].append(short(f"unreadable or malformed input ({type(exc).__name__}: {exc})"))


def short(text: str) -> str:
    """A message without machine paths: the build folder as build, the checkout as ., the kit as $PDK_ROOT."""
    for base, name in ((build_dir(), "build"), (repo_root(), "."), (os.environ.get("PDK_ROOT"), "$PDK_ROOT")):
        if base:
            text = text.replace(str(Path(base).resolve()), name).replace(str(base), name)
    return text


def resolve(name: Any) -> Path:
    """A path as the flow writes it into a report (drsar.paths.rel), as a file (drsar.paths.from_rel)."""
    if not isinstance(name, str) or not name:
        raise DrsarError(f"not a path: {name!r}")
    return from_rel(name)


def get(d: Any, *keys: str, where: str) -> Any:
    for k in keys:
        if not isinstance(d, dict) or k not in d:
            raise DrsarError(f"{where} has no '{k}'")
        d, where = d[k], f"{where}.{k}"
    return d


def recorded_file(rec: dict, key: str, where: str) -> Path:
    """The file a summary names under `key`, which must exist and still have the sha256 recorded under
    `<key>_sha256` (the file the step wrote and judged)."""
    p = resolve(get(rec, key, where=where))
    sha = get(rec, f"{key}_sha256", where=where)
    if not p.is_file():
        raise DrsarError(f"{where}.{key}: {rec[key]} is missing")
    now = tools.sha256_file(p, f"{where}.{key}")
    if now != sha:
        raise DrsarError(f"{where}.{key}: {rec[key]} changed after the step wrote it (sha256 {now[:12]}..., "
                         f"recorded {str(sha)[:12]}...): run the step again")
    return p


def disagreements(found: dict, summary: dict, where: str, source: str = "the report") -> list[str]:
    """Each value of what the reports say (`found`) that the summary gives otherwise, down to the differing
    entries of nested records."""
    out = []
    for k, v in found.items():
        if k not in summary:
            out.append(f"{where} has no '{k}' ({source} gives {v!r})")
        elif isinstance(v, dict) and isinstance(summary[k], dict) and v.keys() == summary[k].keys():
            out += disagreements(v, summary[k], f"{where}.{k}", source)
        elif summary[k] != v:
            out.append(f"{where}.{k} is {summary[k]!r} but {source} gives {v!r}")
    return out


def load_summaries(cell: str, probs: Problems) -> dict[str, dict | None]:
    out: dict[str, dict | None] = {}
    for step, relpath in SUMMARIES.items():
        out[step] = None
        for t in STEP_TERMS[step]:
            with probs.term(t):
                if not (build_dir() / cell / relpath).is_file():
                    raise DrsarError(f"build/{cell}/{relpath} is missing (run `drsar {step} {cell}`)")
                data = magic.read_json(build_dir() / cell / relpath, ("cell", "pass"))
                if data["cell"] != cell:
                    raise DrsarError(f"{step}.json is for cell {data['cell']!r}, not {cell!r}")
                out[step] = data
    return out


# ---------------------------------------------------------------------------------------------------- terms
def check_magic_drc(d: dict, probs: list[str]) -> None:
    m = get(d, "magic", where="drc")
    got = drc.read_magic(recorded_file(m, "report", "drc.magic"), recorded_file(m, "log", "drc.magic"))
    probs += disagreements(got, m, "drc.magic")
    if got["errors"]:
        probs.append(f"Magic drc(full): {got['errors']} errors ({', '.join(got['rules']) or 'count only'})")


def check_klayout_drc(spec: dict, d: dict, cell: str, probs: list[str]) -> None:
    k = get(d, "klayout", where="drc")
    n, per = drc.parse_lyrdb(recorded_file(k, "report", "drc.klayout"), cell)
    recorded_file(k, "log", "drc.klayout")
    probs += disagreements({"errors": n, "rules": per}, k, "drc.klayout")
    if get(k, "flags", where="drc.klayout") != drc.klayout_flags(spec):
        probs.append(f"drc.klayout.flags {k['flags']} are not the specification's {drc.klayout_flags(spec)}")
    if n:
        probs.append(f"KLayout sky130A_mr: {n} errors ({', '.join(per)})")


def netgen_again(rec: dict, cell: str, where: str, probs: list[str]) -> dict:
    files = {key: recorded_file(rec, key, where) for key in ("report", "json", "log")}
    got = lvs.netgen_record(files, cell)
    probs += disagreements(got, rec, where)
    if not lvs.netgen_ok(got):
        probs.append(f"{where}: netgen '{got['final']}', property errors {got['property_errors']}, pins ok "
                     f"{got['pins_ok']}, bad nets {got['badnets']}, bad elements {got['badelements']}, black boxes "
                     f"{len(got['black_box'])}")
    return got


def check_lvs(d: dict, cell: str, probs: list[str]) -> None:
    netgen_again(get(d, "netgen", where="lvs"), cell, "lvs.netgen", probs)
    if d.get("pass") is not True:
        probs.append("lvs.pass is not true")


def check_port_order(spec: dict, d: dict, cell: str, probs: list[str]) -> None:
    ext = pex.parse_netlist(recorded_file(d, "extracted", "lvs").read_text(), cell, "LVS extracted netlist")["ports"]
    ref = subckt_ports(recorded_file(d, "reference", "lvs").read_text(), cell, "LVS reference")
    want = list(specmod.cell(spec, cell)["ports"])
    probs += disagreements({"reference": ref, "extracted": ext}, get(d, "port_order", where="lvs"),
                           "lvs.port_order")
    for name, ports in (("reference", ref), ("extracted", ext)):
        if ports != want:
            probs.append(f"{name} port order {' '.join(ports)} is not the specification's {' '.join(want)}")


def check_guard_ring(gds: Path, d: dict, cell: str, probs: list[str]) -> None:
    now = guardring.check(gds, cell)
    keys = ("rings", "devices", "enclosed", "net", "max_pitch_um", "ring", "pass")
    probs += disagreements({k: now[k] for k in keys}, d, "guardring", "the check of the current GDS")
    if not now["pass"]:
        probs.append(f"guard ring on the current GDS: {now['detail']}")


def check_bodies(p: dict, cell: str, probs: list[str]) -> None:
    """The ring's net in the extracted netlist: every nfet body on VSS."""
    parsed = pex.parse_netlist(recorded_file(p, "netlist", "pex").read_text(), cell, "extracted netlist")
    off = pex.off_body(parsed["devices"])
    if off:
        probs.append(f"extracted netlist: nfet bodies not on {pex.BODY_NET}: {', '.join(off[:6])}")
    if get(p, "nfet_bodies", "ok", where="pex") != (not off):
        probs.append(f"pex.nfet_bodies.ok is {p['nfet_bodies']['ok']} but the netlist gives {not off}")


def check_extraction(spec: dict, p: dict, cell: str, probs: list[str]) -> None:
    netlist = recorded_file(p, "netlist", "pex")
    plaus_rec = get(p, "plausibility", where="pex")
    parsed, plaus, _ = pex.judge_netlist(netlist, recorded_file(plaus_rec, "check_ext", "pex.plausibility"), cell)
    probs += disagreements(plaus, plaus_rec, "pex.plausibility")
    probs += [f"extracted capacitance: {x}" for x in plaus["problems"]]
    caps = parsed["caps"]
    probs += disagreements({"capacitors": len(caps), "nets": pex.per_net(caps)}, p, "pex")
    ref = subckt_ports(recorded_file(p, "reference", "pex").read_text(), cell, "PEX reference")
    if parsed["ports"] != ref:
        probs.append(f"extracted netlist ports {' '.join(parsed['ports'])} are not the reference's {' '.join(ref)}")
    ng = get(p, "netgen", where="pex")
    netgen_again(ng, cell, "pex.netgen", probs)
    setup = recorded_file(ng, "setup", "pex.netgen").read_text()
    if setup != magic.render("netgen_pex.tcl", SETUP=magic.tcl_quote(lvs.setup_file(spec))) + "\n":
        probs.append("pex.netgen.setup is not drsar's setup for the extracted netlist (tcl/netgen_pex.tcl)")
    if p.get("pass") is not True:
        probs.append("pex.pass is not true")


def check_links(spec: dict, gds: Path, sums: dict, cell: str, probs: list[str]) -> None:
    if not gds.is_file():
        probs.append(f"the cell's GDS {gds.name} is missing: nothing ties the reports to a layout")
        return
    now = tools.sha256_file(gds, "GDS")
    for step, d in sums.items():
        if d is None:
            probs.append(f"{step}.json is missing or unreadable: the link GDS -> {step} is missing")
        elif d.get("gds_sha256") != now:
            probs.append(f"{step}.json judged a GDS with sha256 {str(d.get('gds_sha256'))[:12]}..., the current GDS "
                         f"has {now[:12]}...: the layout changed after `drsar {step}` (run it again)")
    ref_sha = hashlib.sha256(netlistmod.render_cell(cell).encode()).hexdigest()
    for step in ("lvs", "pex"):
        d = sums[step]
        if d is not None and d.get("reference_sha256") != ref_sha:
            probs.append(f"{step}.json compared a reference other than the subcircuit drsar.netlist renders now "
                         f"(run `drsar {step}` again)")
    p = sums["pex"]
    if p is not None:
        with_netlist(spec, p, cell, probs)


def with_netlist(spec: dict, p: dict, cell: str, probs: list[str]) -> None:
    """pex -> extracted netlist -> extracted bench."""
    path = resolve(get(p, "netlist", where="pex"))
    sha = get(p, "netlist_sha256", where="pex")
    if not path.is_file() or tools.sha256_file(path, "extracted netlist") != sha:
        probs.append(f"the extracted netlist {p['netlist']} is missing or is not the one `drsar pex` wrote")
    if "extracted" not in spec["signoff"]["views"]:
        return
    bench = build_dir() / cell / BENCH
    if not bench.is_file():
        probs.append(f"build/{cell}/{BENCH} is missing: the link extracted netlist -> extracted bench is missing")
        return
    try:
        b = json.loads(bench.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        probs.append(f"build/{cell}/{BENCH} is unreadable ({type(exc).__name__}): the link extracted netlist -> "
                     "extracted bench is missing")
        return
    if not isinstance(b, dict) or b.get("netlist") != p["netlist"] or b.get("netlist_sha256") != sha:
        got = (b.get("netlist"), str(b.get("netlist_sha256"))[:12]) if isinstance(b, dict) else None
        probs.append(f"the extracted bench ran {got}, not the netlist pex.json names ({p['netlist']}, {sha[:12]})")


# ---------------------------------------------------------------------------------------------------- verify
def verify(spec: dict, cell: str) -> dict[str, list[str]]:
    """Every layout term's problems, from the tool reports themselves and the chain of hashes (module doc)."""
    probs = Problems()
    gds = build_dir() / cell / f"{cell}.gds"
    sums = load_summaries(cell, probs)
    d, lv, g, p = sums["drc"], sums["lvs"], sums["guardring"], sums["pex"]
    if d is not None:
        with probs.term("magic_drc"):
            check_magic_drc(d, probs["magic_drc"])
        with probs.term("klayout_drc"):
            check_klayout_drc(spec, d, cell, probs["klayout_drc"])
    if lv is not None:
        with probs.term("lvs"):
            check_lvs(lv, cell, probs["lvs"])
        with probs.term("port_order"):
            check_port_order(spec, lv, cell, probs["port_order"])
    if g is not None:
        with probs.term("guard_ring"):
            check_guard_ring(gds, g, cell, probs["guard_ring"])
    with probs.term("guard_ring"):
        if p is None:
            raise DrsarError("pex.json is missing or unreadable: the ring's net in the extracted netlist is unchecked")
        check_bodies(p, cell, probs["guard_ring"])
    if p is not None:
        with probs.term("extraction"):
            check_extraction(spec, p, cell, probs["extraction"])
    with probs.term("chain"):
        check_links(spec, gds, sums, cell, probs["chain"])
    return dict(probs)
