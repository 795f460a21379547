"""drsar pex <cell>: Magic parasitic extraction.

The C-only extraction with coupling capacitance (build/<cell>/pex/<cell>_pex.spice, `.subckt <cell>` with the
reference's port ORDER, checked) is the netlist the extracted benches simulate. RC extraction (flattened,
extresist) is run as the requirements ask and judged by its per-net total capacitance against a C-only run of
the same extraction options: Magic 8.3's extresist double-counts coupling capacitance (reported open on Magic's
bug tracker; see pex.json "rc.why"). drsar rewrites the .res.ext/.ext between `extresist all` and `ext2spice extresist on`
(each net's substrate cap spread over its subnodes in Magic's own proportions and removed from the node line;
each coupling cap kept once, on a node of its net) and trusts the RC netlist only when every net's total C
matches the C-only run within RC_TOLERANCE. Otherwise rc.status is "untrusted" and the benches use C-only."""
from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

from ..errors import DrsarError
from ..netlist import subckt_ports
from ..paths import rel
from . import lvs, magic

RC_TOLERANCE = 0.01   # relative, per net: RC total C vs the C-only total of the same extraction options
SUFFIX = re.compile(r"^(.*)\.[nt]\d+$")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}
NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


# ---------------------------------------------------------------------------------------------------- parsing
def spice_value(text: str) -> float:
    m = NUM.match(text)
    if not m:
        raise DrsarError(f"unparsed SPICE value {text!r}")
    v, sfx = float(m.group(1)), m.group(2).lower()
    if sfx.startswith("meg"):
        return v * 1e6
    if not sfx:
        return v
    if sfx[0] not in SCALE:
        raise DrsarError(f"unparsed SPICE value {text!r} (unknown scale {sfx!r})")
    return v * SCALE[sfx[0]]


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def parse_caps(text: str, what: str) -> list[tuple[str, str, float]]:
    """Every capacitor of an extracted netlist as (node, node, farad); an unparsed C line is an error."""
    caps = []
    for line in _logical_lines(text):
        s = line.strip()
        if not s or s[0] not in "Cc":
            continue
        f = s.split()
        if len(f) < 4:
            raise DrsarError(f"{what}: unparsed capacitor line {s!r}")
        try:
            val = spice_value(f[3])
        except DrsarError as exc:
            raise DrsarError(f"{what}: {exc} in {s!r}") from exc
        if not math.isfinite(val) or val < 0:
            raise DrsarError(f"{what}: capacitor value out of range in {s!r}")
        caps.append((f[1], f[2], val))
    return caps


def count_elements(text: str, letter: str) -> int:
    return sum(1 for l in _logical_lines(text) if l[:1].upper() == letter.upper())


def net_of(node: str, known: set[str] | dict | None = None) -> str:
    """The net an RC subnode belongs to. Magic names them NET.nK and NET.tK, and drops the '#' of a generated
    net name (a_88_0# -> a_88_0.t0): with `known` net names, 'a_88_0' resolves to 'a_88_0#'."""
    m = SUFFIX.match(node)
    if not m:
        return node
    base = m.group(1)
    if known is not None and base not in known and base + "#" in known:
        return base + "#"
    return base


def per_net(caps: list[tuple[str, str, float]], known: set[str] | dict | None = None) -> dict[str, float]:
    """Total capacitance touching each net (a cap between two nets counts for both; inside one net: nothing)."""
    tot: dict[str, float] = {}
    for a, b, c in caps:
        na, nb = net_of(a, known), net_of(b, known)
        tot.setdefault(na, 0.0)
        tot.setdefault(nb, 0.0)
        if na != nb:
            tot[na] += c
            tot[nb] += c
    return tot


def total(caps: list[tuple[str, str, float]]) -> float:
    return sum(c for _, _, c in caps)


def flat_script(gds: Path, cell: str, template: str, **tokens: str) -> str:
    """Load the GDS, flatten the top cell in place (tcl/flatten.tcl), then run one extraction template."""
    return "\n".join((magic.load_gds(gds, cell), magic.render("flatten.tcl", CELL=magic.tcl_quote(cell)),
                      magic.render(template, **tokens)))


# --------------------------------------------------------------------------------------------------- C-only
def extract_c(spec: dict, gds: Path, cell: str, rundir: Path, out: Path) -> Path:
    out = out.resolve()
    magic.fresh(out)
    body = flat_script(gds, cell, "pex_c.tcl", SPICE=magic.tcl_quote(out))
    magic.run(spec, body, rundir, "magic_pex_c")
    return out


# ----------------------------------------------------------------------------------------- the .res.ext fix
def _q(s: str) -> str:
    if not (len(s) >= 2 and s[0] == '"' and s[-1] == '"'):
        raise DrsarError(f"unparsed name {s!r} in an extraction file (expected a quoted name)")
    return s[1:-1]


def rewrite_res_ext(ext_text: str, res_text: str) -> tuple[str, str, dict]:
    """Correct Magic's extresist capacitance (its double count, reported open on Magic's bug tracker) in the .ext
    and .res.ext texts.

    Magic gives each subnode ("rnode") of a resistively extracted net a share of the SUM OF THE NET'S COUPLING
    CAPS as a grounded cap, keeps the node line's substrate cap on the node that keeps the net's name, keeps the
    coupling caps between named nodes, and kills the node of a net without a label (with its substrate and
    coupling caps). Here: each rnode's cap becomes the net's substrate cap times Magic's share for that rnode,
    the node line's cap is set to 0, and a killed net's rnode nearest the node's reference point takes the
    net's name (so its coupling caps are kept, once). Returns the new texts and a per-net record."""
    ext_lines = ext_text.splitlines()
    res_lines = res_text.splitlines()
    nodes: dict[str, dict] = {}
    coupling: dict[str, float] = {}
    for i, line in enumerate(ext_lines):
        f = line.split()
        if not f:
            continue
        if f[0] in ("node", "substrate"):
            if len(f) < 6:
                raise DrsarError(f".ext: unparsed node line {line!r}")
            nodes[_q(f[1])] = {"line": i, "cap": float(f[3]), "xy": (float(f[4]), float(f[5]))}
        elif f[0] == "cap":
            if len(f) != 4:
                raise DrsarError(f".ext: unparsed cap line {line!r}")
            a, b, c = _q(f[1]), _q(f[2]), float(f[3])
            coupling[a] = coupling.get(a, 0.0) + c
            coupling[b] = coupling.get(b, 0.0) + c
    rnodes: dict[str, list[tuple[int, str, float, tuple[float, float]]]] = {}
    killed: set[str] = set()
    known = ("rnode", "resist", "device", "killnode", "scale", "attr", "merge", "fet", "cap", "equiv")
    for i, line in enumerate(res_lines):
        f = line.split()
        if not f:
            continue
        if f[0] not in known:
            raise DrsarError(f".res.ext: unparsed line {line!r}")
        if f[0] == "rnode":
            if len(f) < 6:
                raise DrsarError(f".res.ext: unparsed rnode line {line!r}")
            name = _q(f[1])
            rnodes.setdefault(net_of(name, nodes), []).append((i, name, float(f[3]), (float(f[4]), float(f[5]))))
        elif f[0] == "killnode":
            killed.add(_q(f[1]))
    record: dict[str, dict] = {}
    renames: dict[str, str] = {}
    for net, rn in rnodes.items():
        if net not in nodes:
            raise DrsarError(f".res.ext names net {net!r}, which has no node line in the .ext")
        sub = nodes[net]["cap"]
        share = sum(c for _, _, c, _ in rn)
        for i, name, c, xy in rn:
            new = sub * (c / share if share > 0 else 1.0 / len(rn))
            f = res_lines[i].split()
            f[3] = f"{new:.6g}"
            res_lines[i] = " ".join(f)
        f = ext_lines[nodes[net]["line"]].split()
        f[3] = "0"
        ext_lines[nodes[net]["line"]] = " ".join(f)
        keeps_name = any(name == net for _, name, _, _ in rn)
        if net in killed or not keeps_name:
            x0, y0 = nodes[net]["xy"]
            near = min(rn, key=lambda r: (r[3][0] - x0) ** 2 + (r[3][1] - y0) ** 2)[1]
            renames[near] = net
        record[net] = {"substrate_aF": sub, "coupling_aF": coupling.get(net, 0.0), "magic_rnode_sum_aF": share,
                       "subnodes": len(rn), "killed": net in killed, "renamed": net in renames.values()}
    if renames:
        pat = re.compile(r'"([^"]*)"')
        out = []
        for line in res_lines:
            f = line.split()
            if f and f[0] == "killnode" and _q(f[1]) in renames.values():
                continue
            out.append(pat.sub(lambda m: '"' + renames.get(m.group(1), m.group(1)) + '"', line))
        res_lines = out
    return "\n".join(ext_lines) + "\n", "\n".join(res_lines) + "\n", record


def compare_nets(base: dict[str, float], other: dict[str, float]) -> dict[str, float]:
    """other/base per net of base (nets missing from `other` get ratio 0; an extra net in `other` is an error
    of the comparison and gets ratio inf)."""
    ratio = {}
    for n, c in sorted(base.items()):
        ratio[n] = other.get(n, 0.0) / c if c > 0 else (1.0 if other.get(n, 0.0) == 0 else math.inf)
    for n in other:
        if n not in base and other[n] > 0:
            ratio[n] = math.inf
    return ratio


def worst_deviation(ratio: dict[str, float]) -> float:
    """The greatest |ratio - 1| over the nets (inf when there is no net to compare)."""
    return max((abs(v - 1) for v in ratio.values()), default=math.inf)


def rc_extraction(spec: dict, gds: Path, cell: str, rundir: Path) -> dict:
    """RC extraction, Magic's and corrected, with the per-net total-C comparison; returns pex.json["rc"]."""
    rundir.mkdir(parents=True, exist_ok=True)
    c_same = (rundir / f"{cell}_c_same.spice").resolve()
    rc_raw = (rundir / f"{cell}_rc_magic.spice").resolve()
    rc = (rundir / f"{cell}_rc.spice").resolve()
    ext, res = rundir / f"{cell}.ext", rundir / f"{cell}.res.ext"
    magic.fresh(c_same, rc_raw, rc, ext, res)
    body = flat_script(gds, cell, "pex_rc1.tcl", C_SAME=magic.tcl_quote(c_same), RC_RAW=magic.tcl_quote(rc_raw))
    magic.run(spec, body, rundir, "magic_pex_rc1")
    for p in (c_same, rc_raw, ext, res):
        if not p.is_file():
            raise DrsarError(f"RC extraction wrote no {p.name}")
    shutil.copyfile(ext, rundir / f"{cell}.ext.magic")
    shutil.copyfile(res, rundir / f"{cell}.res.ext.magic")
    new_ext, new_res, record = rewrite_res_ext(ext.read_text(), res.read_text())
    ext.write_text(new_ext)
    res.write_text(new_res)
    body = flat_script(gds, cell, "pex_rc2.tcl", RC=magic.tcl_quote(rc))
    magic.run(spec, body, rundir, "magic_pex_rc2")
    base_caps = parse_caps(c_same.read_text(), c_same.name)
    raw_text, rc_text = rc_raw.read_text(), rc.read_text()
    base = per_net(base_caps)
    raw = per_net(parse_caps(raw_text, rc_raw.name), base)
    fixed = per_net(parse_caps(rc_text, rc.name), base)
    r_raw = compare_nets(base, raw)
    r_fix = compare_nets(base, fixed)
    worst = worst_deviation(r_fix)
    worst_raw = worst_deviation(r_raw)
    trusted = bool(r_fix) and worst <= RC_TOLERANCE and count_elements(rc_text, "R") > 0
    return {"c_same": c_same, "rc_raw": rc_raw, "rc": rc, "base": base, "raw": raw, "fixed": fixed,
            "ratio_raw": r_raw, "ratio": r_fix, "worst": worst, "worst_raw": worst_raw, "trusted": trusted,
            "resistors": count_elements(rc_text, "R"), "record": record,
            "total_base": total(base_caps), "total_raw": total(parse_caps(raw_text, rc_raw.name)),
            "total_fixed": total(parse_caps(rc_text, rc.name))}


WHY = ("Magic 8.3 extresist (reported open on Magic's bug tracker) gives each resistively extracted net's "
       "subnodes the sum of "
       "the net's coupling caps as grounded caps, keeps the substrate cap on the node that keeps the net's name "
       "and the coupling caps between named nodes, and drops the node (substrate and coupling caps) of a net "
       "without a label: named nets carry coupling C twice, unnamed nets lose their substrate C and their "
       "coupling. drsar rewrites the .res.ext/.ext before ext2spice (substrate cap spread over the subnodes in "
       "Magic's proportions and removed from the node line; each coupling cap kept once) and compares each "
       "net's total C with a C-only run of the same extraction options.")


def rc_summary(r: dict) -> dict:
    fmt = lambda d: {k: (round(v, 5) if math.isfinite(v) else "inf") for k, v in d.items()}
    if r["trusted"]:
        why = (f"per-net total C of the corrected RC netlist within {RC_TOLERANCE:.0%} of C-only on every net "
               f"(worst {r['worst']:.3%}); as Magic writes it the worst net was off by {r['worst_raw']:.1%}. "
               + WHY)
    else:
        bad = sorted((k for k, v in r["ratio"].items() if not math.isfinite(v) or abs(v - 1) > RC_TOLERANCE))
        why = (f"corrected RC netlist still off by more than {RC_TOLERANCE:.0%} on {len(bad)} net(s) "
               f"({', '.join(bad[:8])}; worst {r['worst']:.1%}); as Magic writes it the worst net was off by "
               f"{r['worst_raw']:.1%}. " + WHY)
    return {"status": "trusted" if r["trusted"] else "untrusted", "tolerance": RC_TOLERANCE,
            "per_net_ratio": fmt(r["ratio"]), "per_net_ratio_magic": fmt(r["ratio_raw"]),
            "total_cap_F": {"c_only_same_options": r["total_base"], "rc_magic": r["total_raw"],
                            "rc_corrected": r["total_fixed"]},
            "resistors": r["resistors"], "netlist": rel(r["rc"]), "netlist_magic": rel(r["rc_raw"]),
            "baseline": rel(r["c_same"]), "nets": r["record"], "why": why}


def check(spec: dict, cell: str, gds: Path, ref: Path, rundir: Path, rc: bool = True) -> dict:
    gds = magic.require_gds(gds)
    ref = Path(ref)
    if not ref.is_file():
        raise DrsarError(f"reference netlist not found: {ref} (run `drsar netlist`)")
    rundir.mkdir(parents=True, exist_ok=True)
    out = extract_c(spec, gds, cell, rundir / "c", rundir / f"{cell}_pex.spice")
    text = out.read_text()
    ref_ports = subckt_ports(ref.read_text(), cell, f"reference {ref.name}")
    pex_ports = subckt_ports(text, cell, f"extracted {out.name}")
    caps = parse_caps(text, out.name)
    nets = per_net(caps)
    res = {"cell": cell, "gds": rel(gds), "netlist": rel(out), "mode": "c",
           "total_cap_F": total(caps), "capacitors": len(caps), "nets": nets,
           "port_order": {"reference": ref_ports, "extracted": pex_ports, "ok": ref_ports == pex_ports},
           "rc": {"status": "untrusted", "why": "not run"}}
    if rc:
        try:
            r = rc_extraction(spec, gds, cell, rundir / "rc")
            res["rc"] = rc_summary(r)
            # `extract do resistance` moves substrate caps a little: how far the C-only baseline of the RC run
            # is from the benches' C-only netlist, per net (worst), for the record
            res["rc"]["baseline_vs_c_only_worst"] = round(worst_deviation(compare_nets(nets, r["base"])), 5)
            rc_ports = subckt_ports(r["rc"].read_text(), cell, f"RC netlist {r['rc'].name}")
            res["rc"]["port_order_ok"] = rc_ports == ref_ports
            if rc_ports != ref_ports:
                res["rc"]["status"] = "untrusted"
                res["rc"]["why"] = f"RC netlist ports {rc_ports} differ from the reference's. " + res["rc"]["why"]
        except DrsarError as exc:
            res["rc"] = {"status": "untrusted", "why": f"RC extraction did not complete: {exc}"}
    res["pass"] = res["port_order"]["ok"] and len(caps) > 0
    return res


def main(spec: dict, cell: str) -> int:
    rundir = magic.step_dir(cell, "pex")
    out = rundir / "pex.json"
    magic.fresh(out)
    res = check(spec, cell, magic.default_gds(cell), lvs.reference_path(cell), rundir)
    magic.write_json(out, res)
    po = res["port_order"]
    print(f"pex {cell}: C-only {res['capacitors']} caps, {res['total_cap_F'] * 1e15:.2f} fF total, port order "
          f"{'ok' if po['ok'] else 'WRONG ' + ' '.join(po['extracted'])}; RC {res['rc']['status']} "
          f"-> {'PASS' if res['pass'] else 'FAIL'} ({rel(out)})")
    return 0 if res["pass"] else 1
