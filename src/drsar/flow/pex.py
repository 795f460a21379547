"""drsar pex <cell>: Magic parasitic extraction.

The C-only extraction with coupling capacitance (build/<cell>/pex/<cell>_pex.spice, `.subckt <cell>` with the
reference's port ORDER, checked) is the netlist the extracted benches simulate. RC extraction (flattened,
extresist) is run as the requirements ask and judged by its per-net total capacitance against a C-only run of
the same extraction options: Magic 8.3's extresist double-counts coupling capacitance (reported open on Magic's
bug tracker; see pex.json "rc.why"). drsar rewrites the .res.ext/.ext between `extresist all` and `ext2spice extresist on`
(each net's substrate cap spread over its subnodes in Magic's own proportions and removed from the node line;
each coupling cap kept once, on a node of its net) and trusts the RC netlist only when every net's total C
matches the C-only run within RC_TOLERANCE. Otherwise rc.status is "untrusted" and the benches use C-only.

The C-only netlist is judged before any bench uses it (pex.json, `drsar pex` fails otherwise):
- netgen compares it with the reference, device by device, with the kit's setup file (the same W and L tolerance
  as LVS) and its parasitic capacitors ignored (tcl/netgen_pex.tcl: the kit's file has no rule for them);
- every nfet body is on VSS (the guard ring's net, as the substrate);
- its per-net total capacitance is within PLAUSIBLE_FACTOR of a check extraction's (a separate Magic run with
  other options, read from its .ext records by read_ext, not from a netlist), and never zero on a routed net (a
  port, or a net with two or more device terminals).
pex.json records the sha256 of the GDS bytes extracted (a copy in the run folder that Magic reads), of the
reference, of the netlist it wrote (netlist_sha256: the file the extracted bench simulates) and of the files the
checks read, so that drsar.flow.chain can read them again."""
from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

from .. import tools
from ..errors import DrsarError
from ..netlist import subckt_ports
from ..paths import rel
from . import lvs, magic

RC_TOLERANCE = 0.01   # relative, per net: RC total C vs the C-only total of the same extraction options
# Per net, the netlist's total C over the check extraction's must lie in [1/F, F]. Both are Magic's model of the
# same layout, read from different files by different readers (a separate run with Magic's default options, its
# .ext records; the netlist's C lines); on two comp4 layouts they agreed within 0.7 % on every net. F = 1.1
# leaves room for option effects of that order (and of the 1 % by which `extract do resistance` moves substrate
# caps: sky130A analog flow notes, Extraction (Magic)); caps zeroed, or scaled by less than 1/F or more than F
# on any net, fail.
PLAUSIBLE_FACTOR = 1.1
BODY_NET = "VSS"
NFET_PREFIX = "sky130_fd_pr__nfet"
EXT_KEYWORDS = ("timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters", "port", "node",
                "substrate", "cap", "device", "equiv", "attr", "killnode", "merge", "use", "fet")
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


def parse_netlist(text: str, cell: str, what: str) -> dict:
    """The C-only extracted netlist, strictly: one `.subckt <cell>` ... `.ends` block of X (device) and C lines
    (comments and blank lines allowed, nothing after .ends but `.end`). Returns ports, devices (name, nodes,
    model) and caps. A truncated or garbled netlist is an error."""
    if not text.endswith("\n"):
        raise DrsarError(f"{what}: does not end with a newline (truncated)")
    ports = subckt_ports(text, cell, what)
    devices, state = [], "head"
    for line in _logical_lines(text):
        s = line.strip()
        low = s.lower()
        if not s or s.startswith("*"):
            continue
        if state == "head" and low.startswith(".subckt "):
            state = "body"
        elif state == "body" and low.startswith(".ends"):
            state = "tail"
        elif state == "body" and s[0] in "Xx":
            f = [t for t in s.split() if "=" not in t]
            if len(f) < 3:
                raise DrsarError(f"{what}: unparsed device line {s!r}")
            devices.append((f[0], f[1:-1], f[-1]))
        elif state == "body" and s[0] in "Cc":
            continue
        elif state == "tail" and low == ".end":
            continue
        else:
            raise DrsarError(f"{what}: unparsed line {s!r}")
    if state != "tail":
        raise DrsarError(f"{what}: no .ends after '.subckt {cell}' (truncated)")
    return {"ports": ports, "devices": devices, "caps": parse_caps(text, what)}


def routed_nets(ports: list[str], devices: list[tuple[str, list[str], str]]) -> set[str]:
    """Nets that carry a signal: the ports, and nets with two or more device terminals."""
    seen: dict[str, int] = {}
    for _, nodes, _ in devices:
        for n in nodes:
            seen[n] = seen.get(n, 0) + 1
    return set(ports) | {n for n, k in seen.items() if k >= 2}


def off_body(devices: list[tuple[str, list[str], str]], net: str = BODY_NET) -> list[str]:
    """The nfets whose body (fourth terminal) is not on `net`."""
    return [f"{name} body {nodes[3] if len(nodes) == 4 else '?'}" for name, nodes, model in devices
            if model.startswith(NFET_PREFIX) and (len(nodes) != 4 or nodes[3] != net)]


def _num(s: str, line: str) -> float:
    try:
        v = float(s)
    except ValueError:
        raise DrsarError(f".ext: unparsed number {s!r} in {line!r}") from None
    if not math.isfinite(v):
        raise DrsarError(f".ext: number out of range in {line!r}")
    return v


def read_ext(text: str) -> dict[str, float]:
    """Per-net total capacitance (F) from a flat Magic .ext: a node's substrate cap counts for the node and for
    the substrate node, a coupling cap for both of its nets (as per_net counts a netlist's C lines). Every record
    must be one Magic writes; a truncated or garbled file is an error."""
    if not text.endswith("\n"):
        raise DrsarError(".ext: does not end with a newline (truncated)")
    cscale, sub = None, None
    node_c: dict[str, float] = {}
    couple: list[tuple[str, str, float]] = []
    alias: dict[str, str] = {}
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] not in EXT_KEYWORDS:
            raise DrsarError(f".ext: unparsed line {line!r}")
        if f[0] == "scale":
            if len(f) != 4:
                raise DrsarError(f".ext: unparsed scale line {line!r}")
            cscale = _num(f[2], line)
        elif f[0] in ("node", "substrate"):
            if len(f) < 6:
                raise DrsarError(f".ext: unparsed {f[0]} line {line!r}")
            _, c, _, _ = (_num(v, line) for v in f[2:6])
            node_c[_q(f[1])] = c
            if f[0] == "substrate":
                sub = _q(f[1])
        elif f[0] == "cap":
            if len(f) != 4:
                raise DrsarError(f".ext: unparsed cap line {line!r}")
            couple.append((_q(f[1]), _q(f[2]), _num(f[3], line)))
        elif f[0] == "equiv":
            if len(f) != 3:
                raise DrsarError(f".ext: unparsed equiv line {line!r}")
            alias[_q(f[2])] = _q(f[1])
    if cscale is None or not node_c:
        raise DrsarError(".ext: no scale line or no node records (not a finished extraction)")
    if sub is None and any(node_c.values()):
        raise DrsarError(".ext: node capacitance but no substrate record")
    caps = [(n, sub, c) for n, c in node_c.items() if n != sub and c] + couple
    name = lambda n: alias.get(n, n)
    tot = per_net([(name(a), name(b), c * cscale * 1e-18) for a, b, c in caps])
    for n in node_c:
        tot.setdefault(name(n), 0.0)
    return tot


def plausibility(nets: dict[str, float], check: dict[str, float], routed: set[str],
                 factor: float = PLAUSIBLE_FACTOR) -> dict:
    """The netlist's per-net totals against the check extraction's: a ratio per net (netlist / check), the least
    and greatest, and the problems (a ratio outside [1/factor, factor], a net in one and not the other, zero C on
    a routed net)."""
    ratio: dict[str, float] = {}
    bad = []
    for n in sorted(set(nets) | set(check) | routed):
        a, b = nets.get(n), check.get(n)
        if a is None or b is None:
            bad.append(f"net {n} is {'not in the netlist' if a is None else 'not in the check extraction'}")
            continue
        if n in routed and a <= 0:
            bad.append(f"routed net {n} has zero capacitance")
        if b > 0:
            ratio[n] = a / b
        elif a > 0:
            ratio[n] = math.inf
    for n, r in ratio.items():
        if not (1 / factor <= r <= factor):
            bad.append(f"net {n}: {nets[n] * 1e15:.4g} fF is {r:.3g} x the check extraction's "
                       f"{check[n] * 1e15:.4g} fF (allowed {1 / factor:.3g} to {factor:.3g})")
    least = min(ratio.values(), default=None)
    greatest = max(ratio.values(), default=None)
    return {"factor": factor, "least_ratio": least if least is None or math.isfinite(least) else "inf",
            "greatest_ratio": greatest if greatest is None or math.isfinite(greatest) else "inf",
            "per_net_ratio": {k: (round(v, 5) if math.isfinite(v) else "inf") for k, v in ratio.items()},
            "routed_nets": sorted(routed), "ok": not bad and bool(ratio), "problems": bad}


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


def check_extraction(spec: dict, gds: Path, cell: str, rundir: Path) -> Path:
    """The separate Magic run whose .ext records judge the netlist's capacitance (tcl/pex_check.tcl)."""
    ext = (rundir / f"{cell}.ext").resolve()
    magic.fresh(ext)
    magic.run(spec, flat_script(gds, cell, "pex_check.tcl", EXT=magic.tcl_quote(ext)), rundir, "magic_pex_check")
    return ext


def netgen_check(spec: dict, netlist: Path, ref: Path, cell: str, rundir: Path) -> dict:
    """netgen: the extracted netlist against the reference with the kit's setup and its capacitors ignored."""
    rundir.mkdir(parents=True, exist_ok=True)
    setup = rundir / "netgen_setup.tcl"
    setup.write_text(magic.render("netgen_pex.tcl", SETUP=magic.tcl_quote(lvs.setup_file(spec))) + "\n")
    files = lvs.run_netgen(setup, netlist, ref, cell, rundir, f"{cell}_pex_lvs")
    rec = lvs.netgen_record(files, cell)
    return {**rec, "ok": lvs.netgen_ok(rec), **magic.file_record({**files, "setup": setup})}


def judge_netlist(netlist: Path, ext: Path, cell: str) -> tuple[dict, dict, dict]:
    """Read the netlist and the check .ext again: (parsed netlist, plausibility record, body record)."""
    parsed = parse_netlist(netlist.read_text(), cell, f"extracted {netlist.name}")
    if not ext.is_file():
        raise DrsarError(f"check extraction missing: {ext}")
    nets = per_net(parsed["caps"])
    plaus = plausibility(nets, read_ext(ext.read_text()), routed_nets(parsed["ports"], parsed["devices"]))
    off = off_body(parsed["devices"])
    bodies = {"net": BODY_NET, "nfets": sum(m.startswith(NFET_PREFIX) for _, _, m in parsed["devices"]),
              "off": off, "ok": not off}
    return parsed, plaus, bodies


def check(spec: dict, cell: str, gds: Path, ref: Path, rundir: Path, rc: bool = True) -> dict:
    gds = magic.require_gds(gds)
    ref = Path(ref)
    if not ref.is_file():
        raise DrsarError(f"reference netlist not found: {ref} (run `drsar netlist`)")
    rundir.mkdir(parents=True, exist_ok=True)
    judged, gds_sha = magic.snapshot_gds(gds, rundir, cell)
    ref_sha = tools.sha256_file(ref, "reference netlist")
    out = extract_c(spec, judged, cell, rundir / "c", rundir / f"{cell}_pex.spice")
    ext = check_extraction(spec, judged, cell, rundir / "check")
    ng = netgen_check(spec, out, ref, cell, rundir / "netgen")
    parsed, plaus, bodies = judge_netlist(out, ext, cell)
    ref_ports = subckt_ports(ref.read_text(), cell, f"reference {ref.name}")
    caps = parsed["caps"]
    res = {"cell": cell, "gds": rel(gds), "gds_sha256": gds_sha, "reference": rel(ref), "reference_sha256": ref_sha,
           "netlist": rel(out), "netlist_sha256": tools.sha256_file(out, "extracted netlist"), "mode": "c",
           "total_cap_F": total(caps), "capacitors": len(caps), "nets": per_net(caps),
           "port_order": {"reference": ref_ports, "extracted": parsed["ports"], "ok": ref_ports == parsed["ports"]},
           "netgen": ng,
           "plausibility": {**plaus, **magic.file_record({"check_ext": ext})},
           "nfet_bodies": bodies,
           "rc": {"status": "untrusted", "why": "not run"}}
    if rc:
        try:
            r = rc_extraction(spec, judged, cell, rundir / "rc")
            res["rc"] = rc_summary(r)
            # `extract do resistance` moves substrate caps a little: how far the C-only baseline of the RC run
            # is from the benches' C-only netlist, per net (worst), for the record
            res["rc"]["baseline_vs_c_only_worst"] = round(worst_deviation(compare_nets(res["nets"], r["base"])), 5)
            rc_ports = subckt_ports(r["rc"].read_text(), cell, f"RC netlist {r['rc'].name}")
            res["rc"]["port_order_ok"] = rc_ports == ref_ports
            if rc_ports != ref_ports:
                res["rc"]["status"] = "untrusted"
                res["rc"]["why"] = f"RC netlist ports {rc_ports} differ from the reference's. " + res["rc"]["why"]
        except DrsarError as exc:
            res["rc"] = {"status": "untrusted", "why": f"RC extraction did not complete: {exc}"}
    magic.check_unchanged(judged, gds_sha)
    if tools.sha256_file(ref, "reference netlist") != ref_sha:
        raise DrsarError(f"reference {ref} changed during the run: run pex again")
    res["pass"] = bool(res["port_order"]["ok"] and caps and ng["ok"] and plaus["ok"] and bodies["ok"])
    return res


def main(spec: dict, cell: str) -> int:
    rundir = magic.step_dir(cell, "pex")
    out = rundir / "pex.json"
    magic.fresh(out)
    res = check(spec, cell, magic.default_gds(cell), lvs.reference_path(cell), rundir)
    tools.write_json(out, res)
    po, pl = res["port_order"], res["plausibility"]
    print(f"pex {cell}: C-only {res['capacitors']} caps, {res['total_cap_F'] * 1e15:.2f} fF total, port order "
          f"{'ok' if po['ok'] else 'WRONG ' + ' '.join(po['extracted'])}; netgen vs reference "
          f"'{res['netgen']['final']}'{'' if res['netgen']['ok'] else ' FAIL'}; per-net C vs check extraction "
          f"{'ok' if pl['ok'] else 'FAIL: ' + '; '.join(pl['problems'][:3])}; nfet bodies on {BODY_NET} "
          f"{'ok' if res['nfet_bodies']['ok'] else 'FAIL: ' + ', '.join(res['nfet_bodies']['off'][:4])}; "
          f"RC {res['rc']['status']} -> {'PASS' if res['pass'] else 'FAIL'} ({rel(out)})")
    return 0 if res["pass"] else 1
