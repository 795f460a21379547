"""drsar signoff: judge every figure of a cell against the specification and write its datasheet.

Reads the hand-over files of the flow and the benches (build/<cell>/drc/drc.json, lvs/lvs.json,
guardring/guardring.json, bench/schematic.json, bench/extracted.json), judges every limit of
[cells.<cell>.limits.*] that carries a number at every corner of [signoff].corners for every view of
[signoff].views, and gives one verdict per term:

    schematic figures, extracted figures, Magic DRC, KLayout DRC, LVS, port order, guard ring.

A missing file, a missing key, a value that is not a number or is NaN fails its term with a message; it is
never a pass or a zero. Writes build/<cell>/signoff.json and the committed datasheet docs/<cell>.md.

Exit code: 1 when DRC, LVS, port order or the guard ring fail (these are never on the unmet list), or when a
figure misses and is not on the unmet list (spec/unmet.toml); 2 (DrsarError) when an input could not be read
(after the report is written, so that no stale report stays behind); else 0.
"""
from __future__ import annotations

import json
import math
from pathlib import Path
from typing import Any

from . import spec as specmod
from .errors import DrsarError
from .paths import build_dir, from_rel, rel, repo_root
from .units import show
from .tools import git_commit, sha256_file

COMMAND = "drsar signoff {cell}"
# terms never on the unmet list: a failure fails sign-off (DRC, LVS, ports, ring, the extraction and the chain of
# reports that ties the figures to the layout)
LAYOUT_TERMS = ("magic_drc", "klayout_drc", "lvs", "port_order", "guard_ring", "extraction", "chain")
# a disagreement with the independent bench means a figure cannot be trusted: never on the unmet list either
NEVER_LISTED = ("crosscheck",) + LAYOUT_TERMS
TERM_TITLES = {
    "schematic_figures": "schematic figures",
    "extracted_figures": "extracted figures",
    "magic_drc": "Magic DRC",
    "klayout_drc": "KLayout DRC",
    "lvs": "LVS",
    "port_order": "port order",
    "guard_ring": "guard ring",
    "extraction": "extraction",
    "chain": "report chain",
    "crosscheck": "independent comparison",
}
# where each input lives under build/<cell>/ (the file contracts of the flow and the benches)
INPUTS = {
    "drc": "drc/drc.json",
    "lvs": "lvs/lvs.json",
    "guardring": "guardring/guardring.json",
    "schematic": "bench/schematic.json",
    "extracted": "bench/extracted.json",
}
# names of the reference's Table I values (spec [comparators.<cell>].reference) -> the cell's limit names
REFERENCE_FIGURES = {"energy_J": "energy", "offset_V": "offset_sigma", "noise_V": "noise"}


def term_names(spec: dict) -> list[str]:
    return [f"{v}_figures" for v in spec["signoff"]["views"]] + ["crosscheck"] + list(LAYOUT_TERMS)


def crosscheck_path(cell: str, view: str) -> Path:
    """drsar crosscheck's result of a view (drsar.bench.crosscheck)."""
    return build_dir() / cell / "bench" / f"crosscheck_{view}.json"


# ------------------------------------------------------------------------------------------------ reading
def input_path(cell: str, key: str) -> Path:
    return build_dir() / cell / INPUTS[key]


def load_results(spec: dict, cell: str) -> dict:
    """Every input file parsed, or an entry in results['errors'] naming what is wrong with it."""
    results: dict[str, Any] = {"errors": {}, "paths": {}}
    keys = ["drc", "lvs", "guardring"] + list(spec["signoff"]["views"])
    for key in keys:
        if key not in INPUTS:
            results["errors"][key] = f"no input is known for view '{key}'"
            continue
        p = input_path(cell, key)
        results["paths"][key] = rel(p)
        if not p.is_file():
            results["errors"][key] = f"{rel(p)} is missing"
            continue
        try:
            data = json.loads(p.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
            results["errors"][key] = f"{rel(p)} is not readable JSON ({exc})"
            continue
        if not isinstance(data, dict):
            results["errors"][key] = f"{rel(p)} does not hold a JSON object"
            continue
        if key in spec["signoff"]["views"]:
            stale = netlist_check(data) or inputs_check(spec, cell, key, data)
            if stale:
                results["errors"][key] = f"{rel(p)}: {stale}"
                continue
        results[key] = data
    results["crosscheck"] = {}
    for view in spec["signoff"]["views"]:
        p = crosscheck_path(cell, view)
        results["paths"][f"crosscheck_{view}"] = rel(p)
        try:
            data = json.loads(p.read_text())
            if not isinstance(data, dict):
                raise ValueError("not a JSON object")
        except (OSError, UnicodeDecodeError, ValueError) as exc:
            results["crosscheck"][view] = f"{rel(p)} is missing or not a JSON object ({exc.__class__.__name__}): " \
                                          f"run `drsar crosscheck {cell}" + (" --extracted`" if view == "extracted" else "`")
            continue
        bench = input_path(cell, view)
        data["_bench1_sha256_now"] = sha256_file(bench) if bench.is_file() else None
        results["crosscheck"][view] = data
    from .flow import chain as chainmod
    results["chain"] = chainmod.verify(spec, cell)
    return results


def netlist_check(data: dict) -> str | None:
    """A bench result names the netlist it ran and that file's sha256: a result without them, or whose netlist has
    changed since (or is gone), is stale and is not judged. Returns why, or None."""
    sha, name = data.get("netlist_sha256"), data.get("netlist")
    if sha is None or name is None:
        return "stale: it names no netlist and sha256 (made by an older drsar bench): rerun drsar bench"
    if not isinstance(sha, str) or not isinstance(name, str):
        return "netlist and netlist_sha256 must be strings"
    p = from_rel(name)
    if not p.is_file():
        return f"the netlist it ran ({name}) is gone: rerun drsar bench"
    if sha256_file(p) != sha:
        return f"stale: {name} changed after the bench ran: rerun drsar bench"
    return None


def inputs_check(spec: dict, cell: str, view: str, data: dict) -> str | None:
    """A bench result records the hash of everything it depends on (the DUT, the specification's corners and
    conditions, the templates, the bench code: drsar.bench.run.inputs_hash) for the sign-off corners: a result
    without it, or made from other inputs (another DUT, other conditions, other bench code, a subset of the
    corners, corners merged from several runs), is stale. Returns why, or None."""
    from .bench import run as benchrun
    have = data.get("inputs_sha256")
    if not isinstance(have, str):
        return "stale: it records no inputs_sha256 (what it was made from is unknown): rerun drsar bench"
    try:
        want = benchrun.inputs_hash(spec, cell, view, data["netlist"])
    except DrsarError as exc:
        return f"its inputs cannot be hashed now ({exc})"
    if have != want:
        return ("stale: made from other inputs than the checkout's (DUT, specification's corners or conditions, "
                "templates or bench code) or at other corners than the sign-off corners: rerun drsar bench")
    return None


# ------------------------------------------------------------------------------------------------ helpers
class Bad(Exception):
    """An input that is missing, of the wrong type or not a number: fails the term it belongs to."""


def _get(d: Any, *keys: str, where: str) -> Any:
    cur = d
    path = where
    for k in keys:
        path = f"{path}.{k}"
        if not isinstance(cur, dict) or k not in cur:
            raise Bad(f"{path} is missing")
        cur = cur[k]
    return cur


def _number(v: Any, where: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise Bad(f"{where} is not a number ({v!r})")
    if not math.isfinite(v):
        raise Bad(f"{where} is not a finite number ({v!r})")
    return float(v)


def _count(v: Any, where: str) -> int:
    if isinstance(v, bool) or not isinstance(v, int) or v < 0:
        raise Bad(f"{where} is not an error count ({v!r})")
    return v


def _flag(v: Any, where: str) -> bool:
    if not isinstance(v, bool):
        raise Bad(f"{where} is not true or false ({v!r})")
    return v


# figures that cannot be zero or negative in a comparator that works (a value <= 0 is a broken measurement)
POSITIVE = ("energy", "t_decision", "t_reset")
# figures that count events: a whole number, never negative
COUNTS = ("back_to_back_errors",)


def lower_bound(name: str, value: float, cdata: dict, where: str) -> str | None:
    """Why a figure cannot be that small (or cannot be trusted as small), or None.

    - energy and times: at or below zero;
    - counts: negative or not whole;
    - t_reset: the bench says the reset did not complete in the CLK-low phase (t_reset_complete false);
    - offset_sigma: the Monte Carlo shows no mismatch: at or below offset_sigma_floor (the greatest sample sigma
      that samples all inside one bisection interval could show, from the resolution and the sample count) or
      fewer than 2 distinct sample offsets."""
    if name in POSITIVE and value <= 0:
        return f"{where}.{name} is {value!r}: a figure that cannot be zero or negative"
    if name in COUNTS and (value < 0 or value != int(value)):
        return f"{where}.{name} is {value!r}: not a count"
    flagged = cdata.get("nonpositive", [])
    if not isinstance(flagged, list):
        return f"{where}.nonpositive is not a list ({flagged!r})"
    if name in flagged:
        return f"{where}: the bench flags {name} as zero or negative"
    if name == "t_reset":
        done = cdata.get("t_reset_complete")
        if done is not True:
            return (f"{where}.t_reset_complete is {done!r}: the latch did not reset within the CLK-low phase "
                    f"(the value is the phase's length, a bound, not a reset time)")
        return ready_last(cdata, where)
    if name == "offset_sigma":
        try:
            fl = _number(_get(cdata, "offset_sigma_floor", where=where), f"{where}.offset_sigma_floor")
            n = _count(_get(cdata, "offset_distinct", where=where), f"{where}.offset_distinct")
        except Bad as exc:
            return str(exc)
        if value <= fl or n < 2:
            return (f"{where}.offset_sigma {show(value, 'V')} with {n} distinct sample offsets: no more than the "
                    f"{show(fl, 'V')} the bisection's resolution alone gives, so mismatch was off")
    return None


def ready_last(cdata: dict, where: str) -> str | None:
    """READY must not fall before the latch has reset: at each decision input, READY's fall through 50 % is the last
    part of the reset (detail.runs.<input>.t_reset_parts), or the SAR logic could start the next step on a latch
    still holding its last decision. Returns why not, or None."""
    try:
        runs = _get(cdata, "detail", "runs", where=where)
        if not isinstance(runs, dict) or not runs:
            raise Bad(f"{where}.detail.runs holds no decision input")
        for key, r in runs.items():
            parts = _get(r, "t_reset_parts", where=f"{where}.detail.runs.{key}")
            if not isinstance(parts, dict) or "ready" not in parts or len(parts) < 2:
                raise Bad(f"{where}.detail.runs.{key}.t_reset_parts names no READY part and latch parts")
            t = {k: _number(v, f"{where}.detail.runs.{key}.t_reset_parts.{k}") for k, v in parts.items()}
            other = max((k for k in t if k != "ready"), key=lambda k: t[k])
            if t["ready"] < t[other]:
                return (f"READY fell before the latch had reset at INP-INN = {key} V: READY at "
                        f"{show(t['ready'], 's')}, {other} back only at {show(t[other], 's')}")
    except Bad as exc:
        return str(exc)
    return None


def passes(value: float, limit: float, sense: str) -> bool:
    if sense == "max":
        return value <= limit
    if sense == "min":
        return value >= limit
    raise DrsarError(f"unknown sense {sense!r}")


def margin(value: float, limit: float, sense: str) -> float:
    """Distance inside the limit (positive: inside, negative: past it), in the figure's unit."""
    return limit - value if sense == "max" else value - limit


def worst(values: dict[str, float], sense: str) -> tuple[str, float] | None:
    """The worst corner: the greatest value for a max limit, the least for a min limit (first one on a tie)."""
    if not values:
        return None
    pick = max if sense == "max" else min
    name = pick(values, key=lambda k: values[k])
    return name, values[name]


# ------------------------------------------------------------------------------------------------ judging
def _judge_view(spec: dict, cell: str, view: str, data: dict | None, error: str | None) -> tuple[dict, dict]:
    limits = specmod.cell_limits(spec, cell)
    corners = list(spec["signoff"]["corners"])
    mc_min = spec["cells"][cell].get("mc", {}).get("ci_samples")
    problems: list[str] = []
    reasons: dict[str, dict[str, None]] = {}    # reason -> corners it holds at (in order)
    figures: dict[str, dict] = {}
    where = view
    header: dict[str, Any] = {}
    if data is not None:
        for key in ("command", "commit", "netlist", "netlist_sha256"):
            header[key] = data.get(key)
        if data.get("cell") != cell:
            error = f"{where}.cell is {data.get('cell')!r}, not {cell!r}"
        elif data.get("view") != view:
            error = f"{where}.view is {data.get('view')!r}, not {view!r}"
        if error:   # results of another cell or view: none of its figures is judged
            header["mc"] = {}
            data = None
    for name, lim in limits.items():
        limit = float(lim["limit"])
        sense = lim["sense"]
        rec: dict[str, Any] = {"limit": limit, "sense": sense, "unit": lim["unit"], "corners": {}}
        values: dict[str, float] = {}
        for c in corners:
            cr: dict[str, Any] = {}
            try:
                if data is None:
                    raise Bad(error or f"{view} results are missing")
                cdata = _get(data, "corners", c, where=where)
                v = _number(_get(cdata, name, where=f"{where}.corners.{c}"), f"{where}.corners.{c}.{name}")
                values[c] = v
                cr.update(value=v, margin=margin(v, limit, sense),
                          margin_rel=margin(v, limit, sense) / abs(limit) if limit else None,
                          verdict="pass" if passes(v, limit, sense) else "fail")
                # a measured value that its own bench does not stand behind is recorded but never a pass
                floor = lower_bound(name, v, cdata, f"{where}.corners.{c}")
                if floor:
                    cr.update(verdict="fail", reason=floor)
                elif name.startswith("offset"):       # Monte Carlo figures: need the specification's sample count
                    n = _get(cdata, "mc_n", where=f"{where}.corners.{c}")
                    if mc_min is not None and (isinstance(n, bool) or not isinstance(n, int) or n < mc_min):
                        cr.update(verdict="fail", reason=f"{where}.corners.{c}.mc_n is {n!r}: fewer than the "
                                  f"specification's {mc_min} Monte Carlo samples")
                elif not _flag(_get(cdata, "sense_ok", where=f"{where}.corners.{c}"),
                               f"{where}.corners.{c}.sense_ok"):
                    cr.update(verdict="fail", reason=f"{where}: sense_ok is false (an output went the wrong way at a "
                              f"decision input): the transient figures there are recorded, never passed")
            except Bad as exc:
                cr.update(value=None, verdict="fail", reason=str(exc))
            rec["corners"][c] = cr
        w = worst(values, sense)
        rec["worst"] = None if w is None else {"corner": w[0], "value": w[1], "margin": margin(w[1], limit, sense)}
        rec["verdict"] = "pass" if all(cr["verdict"] == "pass" for cr in rec["corners"].values()) else "fail"
        figures[name] = rec
        past_at = [c for c, cr in rec["corners"].items() if cr["value"] is not None
                   and not passes(cr["value"], limit, sense)]
        if past_at:
            w = rec["worst"]
            problems.append(f"{name} past the specification's {'<=' if sense == 'max' else '>='} "
                            f"{show(limit, lim['unit'])} at {', '.join(past_at)} "
                            f"(worst {show(w['value'], lim['unit'])} at {w['corner']})")
        for c, cr in rec["corners"].items():
            if cr.get("reason"):
                reasons.setdefault(cr["reason"], {})[c] = None
    for why, at in reasons.items():
        problems.append(f"{why} ({', '.join(at)})")
    if not limits:
        problems.append(f"cell {cell} has no numeric limits to judge")
    # Monte Carlo statistics for the datasheet (not judged beyond offset_sigma above)
    mc: dict[str, dict] = {}
    if data is not None and isinstance(data.get("corners"), dict):
        for c in corners:
            cd = data["corners"].get(c)
            if isinstance(cd, dict) and "mc_n" in cd:
                mc[c] = {k: cd.get(k) for k in ("mc_n", "mc_seed", "offset_mean", "offset_sigma", "offset_sigma_ci95",
                                                "offset_sigma_floor", "offset_distinct")}
    header["mc"] = mc
    # the reset's last part at each corner (for the datasheet; t_reset is judged above)
    header["reset_last"] = {}
    if data is not None and isinstance(data.get("corners"), dict):
        for c in corners:
            det = (data["corners"].get(c) or {}).get("detail") or {}
            if isinstance(det, dict) and isinstance(det.get("t_reset_last"), str):
                header["reset_last"][c] = det["t_reset_last"]
    term = {"verdict": "fail" if problems else "pass", "detail": "; ".join(dict.fromkeys(problems)) or "all pass"}
    return {"figures": figures, **header}, term


def _judge_drc(cell: str, data: dict | None, error: str | None) -> tuple[dict, dict]:
    out = {}
    for tool, term in (("magic", "magic_drc"), ("klayout", "klayout_drc")):
        try:
            if data is None:
                raise Bad(error or "DRC results are missing")
            if data.get("cell") != cell:
                raise Bad(f"drc.cell is {data.get('cell')!r}, not {cell!r}")
            n = _count(_get(data, tool, "errors", where="drc"), f"drc.{tool}.errors")
            report = _get(data, tool, "report", where="drc")
            if not isinstance(report, str) or not report:
                raise Bad(f"drc.{tool}.report is not a path ({report!r})")
            flag = _flag(_get(data, "pass", where="drc"), "drc.pass")
            if n:
                out[term] = {"verdict": "fail", "errors": n, "detail": f"{n} errors"}
            elif not flag and all(isinstance(data.get(t), dict) and data[t].get("errors") == 0
                                  for t in ("magic", "klayout")):
                raise Bad("drc.pass is false while both error counts are zero")
            else:
                out[term] = {"verdict": "pass", "errors": 0, "detail": "0 errors", "report": report}
        except Bad as exc:
            out[term] = {"verdict": "fail", "errors": None, "detail": str(exc)}
    return out["magic_drc"], out["klayout_drc"]


def _judge_lvs(spec: dict, cell: str, data: dict | None, error: str | None) -> tuple[dict, dict]:
    ports = list(spec["cells"][cell]["ports"])
    lvs: dict[str, Any]
    port: dict[str, Any]
    try:
        if data is None:
            raise Bad(error or "LVS results are missing")
        if data.get("cell") != cell:
            raise Bad(f"lvs.cell is {data.get('cell')!r}, not {cell!r}")
        match = _flag(_get(data, "netgen", "match", where="lvs"), "lvs.netgen.match")
        perr = _flag(_get(data, "netgen", "property_errors", where="lvs"), "lvs.netgen.property_errors")
        pins = _flag(_get(data, "netgen", "pins_ok", where="lvs"), "lvs.netgen.pins_ok")
        why = [t for t, bad in (("netlists do not match", not match), ("property errors", perr),
                                ("pins do not match", not pins)) if bad]
        lvs = {"verdict": "fail" if why else "pass", "detail": "; ".join(why) or "circuits match uniquely, "
               "no property errors, pins match"}
    except Bad as exc:
        lvs = {"verdict": "fail", "detail": str(exc)}
    try:
        if data is None:
            raise Bad(error or "LVS results are missing")
        ref = _get(data, "port_order", "reference", where="lvs")
        ext = _get(data, "port_order", "extracted", where="lvs")
        ok = _flag(_get(data, "port_order", "ok", where="lvs"), "lvs.port_order.ok")
        if not isinstance(ref, list) or not isinstance(ext, list):
            raise Bad("lvs.port_order.reference and .extracted must be lists")
        why = []
        if ref != ports:
            why.append(f"reference order {' '.join(map(str, ref))} is not the specification's {' '.join(ports)}")
        if ext != ports:
            why.append(f"extracted order {' '.join(map(str, ext))} is not the specification's {' '.join(ports)}")
        if not ok:
            why.append("lvs.port_order.ok is false")
        port = {"verdict": "fail" if why else "pass", "detail": "; ".join(why) or " ".join(ports)}
    except Bad as exc:
        port = {"verdict": "fail", "detail": str(exc)}
    if data is not None and data.get("pass") is not True and lvs["verdict"] == port["verdict"] == "pass":
        lvs = {"verdict": "fail", "detail": "lvs.pass is not true while netgen and the port order pass"}
    return lvs, port


def _judge_guardring(cell: str, data: dict | None, error: str | None) -> dict:
    try:
        if data is None:
            raise Bad(error or "guard-ring results are missing")
        if data.get("cell") != cell:
            raise Bad(f"guardring.cell is {data.get('cell')!r}, not {cell!r}")
        rings = _count(_get(data, "rings", where="guardring"), "guardring.rings")
        devices = _count(_get(data, "devices", where="guardring"), "guardring.devices")
        enclosed = _count(_get(data, "enclosed", where="guardring"), "guardring.enclosed")
        flag = _flag(_get(data, "pass", where="guardring"), "guardring.pass")
        detail = str(data.get("detail", ""))
        why = []
        if rings < 1:
            why.append("no closed tap ring found")
        if devices < 1:
            why.append("no device diffusions found")
        if enclosed != devices:
            why.append(f"{enclosed} of {devices} device diffusions inside a ring")
        if not flag:
            why.append("guardring.pass is false")
        summary = (f"{rings} ring(s), {enclosed} of {devices} device diffusions enclosed, contacted on every side, "
                   f"on {data.get('net', 'its net')}")
        return {"verdict": "fail" if why else "pass", "detail": "; ".join(why + ([detail] if why and detail else []))
                or summary, "rings": rings, "devices": devices, "enclosed": enclosed}
    except Bad as exc:
        return {"verdict": "fail", "detail": str(exc)}


def _crosscheck_view(spec: dict, cell: str, view: str, data: Any, bench1: dict | None) -> tuple[list[str], dict]:
    """Problems of one view's independent comparison, and its rows per figure and corner for the datasheet.

    The comparison must be of the bench result judged here (its sha256 now, its netlist), cover every judged figure
    the bench result holds at every sign-off corner, and each row must agree: |independent - bench 1| within the
    row's tolerance, recomputed here, with bench 1's value the one judged."""
    if bench1 is None:
        return [f"the {view} bench result is missing or stale: the independent comparison has no judged result to "
                f"be compared with"], {}
    if not isinstance(data, dict):
        return [str(data or f"no independent comparison of the {view} view")], {}
    why: list[str] = []
    if data.get("cell") != cell or data.get("view") != view:
        why.append(f"crosscheck_{view}.json is of {data.get('cell')!r} {data.get('view')!r}")
    if data.get("pass") is not True:
        why.append(f"crosscheck_{view}.json: pass is {data.get('pass')!r}")
    if not data.get("bench1_sha256") or data.get("bench1_sha256") != data.get("_bench1_sha256_now"):
        why.append(f"the {view} comparison was made against another bench result than the one judged here (its "
                   f"sha256 differs): rerun drsar crosscheck")
    if data.get("netlist_sha256") != bench1.get("netlist_sha256"):
        why.append(f"the {view} comparison simulated another netlist than the bench result judged here")
    rows: dict[str, dict] = {}
    names = list(specmod.cell_limits(spec, cell))
    for c in spec["signoff"]["corners"]:
        b1c = ((bench1 or {}).get("corners") or {}).get(c) or {}
        xc = (data.get("corners") or {}).get(c)
        for name in names:
            if not isinstance(b1c.get(name), (int, float)) or isinstance(b1c.get(name), bool):
                continue            # not measured by bench 1 (the figures' term says so): nothing to compare
            r = xc.get(name) if isinstance(xc, dict) else None
            rows.setdefault(name, {})[c] = r
            try:
                a = _number(_get(r, "bench1", where=f"{view} {c} {name}"), f"{view} {c} {name}.bench1")
                b = _number(_get(r, "independent", where=f"{view} {c} {name}"), f"{view} {c} {name}.independent")
                tol = _number(_get(r, "tolerance", where=f"{view} {c} {name}"), f"{view} {c} {name}.tolerance")
            except Bad as exc:
                why.append(f"{exc} (the independent comparison does not cover it)")
                continue
            if a != b1c[name]:
                why.append(f"{view} {c} {name}: the comparison's bench-1 value {a!r} is not the judged {b1c[name]!r}")
            elif not (abs(b - a) <= tol) or r.get("verdict") != "agree":
                why.append(f"{view} {c} {name}: bench 1 {show(a, _unit(spec, cell, name))}, independent "
                           f"{show(b, _unit(spec, cell, name))}, tolerance {show(tol, _unit(spec, cell, name))}")
    return why, rows


def _unit(spec: dict, cell: str, name: str) -> str:
    return specmod.cell_limits(spec, cell)[name]["unit"]


def _judge_crosscheck(spec: dict, cell: str, results: dict) -> tuple[dict, dict]:
    """The independent comparison as a sign-off term: every view of [signoff].views (drsar crosscheck)."""
    xs = results.get("crosscheck") if isinstance(results.get("crosscheck"), dict) else {}
    why: list[str] = []
    tables: dict[str, dict] = {}
    for view in spec["signoff"]["views"]:
        w, rows = _crosscheck_view(spec, cell, view, xs.get(view), results.get(view))
        why += w
        tables[view] = rows
    n = sum(len(cs) for rows in tables.values() for cs in rows.values())
    if why:
        more = f" (+{len(why) - 3} more)" if len(why) > 3 else ""
        return {"verdict": "fail", "detail": "; ".join(why[:3]) + more}, tables
    return {"verdict": "pass", "detail": f"{n} judged figures (figure x corner x view) agree with the independent "
                                         f"bench within their tolerances"}, tables


CHAIN_PASS = {"extraction": "the extracted netlist matches the reference in netgen, holds a plausible parasitic "
                            "capacitance on every routed net, every nfet body on VSS",
              "chain": "GDS -> DRC, LVS, ring, extraction -> extracted netlist -> extracted bench: every sha256 "
                       "matches"}


def _judge_chain(terms: dict, chain: dict | None) -> None:
    """The tool reports read again and the chain of hashes (drsar.flow.chain.verify's problems per term): a problem
    fails its term on top of what the summaries say; a term chain.verify did not report on fails."""
    from .flow import chain as chainmod
    for t in chainmod.TERMS:
        got = chain.get(t) if isinstance(chain, dict) else None
        if not isinstance(got, list):
            why = ["the tool reports were not read again (drsar.flow.chain.verify gave nothing for this term)"]
        else:
            why = [str(x) for x in got]
        base = terms.get(t, {"verdict": "pass", "detail": CHAIN_PASS.get(t, "")})
        if why:
            more = f" (+{len(why) - 3} more)" if len(why) > 3 else ""
            detail = "; ".join(why[:3]) + more
            terms[t] = {**base, "verdict": "fail", "detail": detail if base["verdict"] == "pass"
                        else f"{base['detail']}; {detail}"}
        else:
            terms[t] = base


def listed(entries: list[dict], cell: str, view: str, figure: str) -> bool:
    """Is a figure of a view on the unmet list? An entry covers it by ref = cells.<cell>.limits.<figure>, for
    the views it names (all views when it names none)."""
    for e in entries:
        if e.get("ref") == f"cells.{cell}.limits.{figure}" and view in e.get("views", [view]):
            return True
    return False


def judge(spec: dict, cell: str, results: dict, unmet: list[dict] | None = None) -> dict:
    """Judge already-loaded results (see load_results) against the specification. Pure: reads no file."""
    specmod.cell(spec, cell)
    errors = results.get("errors", {})
    report: dict[str, Any] = {"cell": cell, "corners": list(spec["signoff"]["corners"]),
                              "views": list(spec["signoff"]["views"]), "views_data": {}, "terms": {}}
    for view in spec["signoff"]["views"]:
        vd, term = _judge_view(spec, cell, view, results.get(view), errors.get(view))
        report["views_data"][view] = vd
        report["terms"][f"{view}_figures"] = term
    magic, klay = _judge_drc(cell, results.get("drc"), errors.get("drc"))
    report["terms"]["magic_drc"] = magic
    report["terms"]["klayout_drc"] = klay
    lvs, port = _judge_lvs(spec, cell, results.get("lvs"), errors.get("lvs"))
    report["terms"]["lvs"] = lvs
    report["terms"]["port_order"] = port
    report["terms"]["guard_ring"] = _judge_guardring(cell, results.get("guardring"), errors.get("guardring"))
    _judge_chain(report["terms"], results.get("chain"))
    report["terms"]["crosscheck"], report["crosscheck"] = _judge_crosscheck(spec, cell, results)
    unmet = unmet or []
    unlisted = []
    for view, vd in report["views_data"].items():
        for name, rec in vd["figures"].items():
            rec["unmet_listed"] = listed(unmet, cell, view, name)
            if rec["verdict"] == "fail" and not rec["unmet_listed"]:
                unlisted.append(f"{view} {name}")
    report["unlisted_misses"] = unlisted
    report["layout_failures"] = [t for t in NEVER_LISTED if report["terms"][t]["verdict"] == "fail"]
    report["input_errors"] = dict(errors)
    report["verdict"] = "pass" if all(t["verdict"] == "pass" for t in report["terms"].values()) else "fail"
    report["exit"] = 1 if (report["layout_failures"] or unlisted) else 0
    return report


# ------------------------------------------------------------------------------------------------ writing
def gds_area(cell: str) -> tuple[float, str] | None:
    """Area (mm2) of the top cell's bounding box in build/<cell>/<cell>.gds, or None when there is no GDS."""
    p = build_dir() / cell / f"{cell}.gds"
    if not p.is_file():
        return None
    import gdstk
    try:
        lib = gdstk.read_gds(str(p))
    except Exception as exc:  # gdstk raises plain errors on a truncated file
        raise DrsarError(f"{rel(p)} could not be read by gdstk: {exc}") from exc
    tops = [c for c in lib.cells if c.name == cell]
    if not tops:
        raise DrsarError(f"{rel(p)} has no cell named {cell}")
    bb = tops[0].bounding_box()
    if bb is None:
        raise DrsarError(f"{rel(p)}: cell {cell} is empty")
    (x0, y0), (x1, y1) = bb
    um = lib.unit / 1e-6
    w, h = (x1 - x0) * um, (y1 - y0) * um
    return w * h * 1e-6, f"{w:.3f} um x {h:.3f} um"


COND_UNITS = {"vcm": "V", "cload": "F", "fclk": "Hz", "tedge": "s", "vin_decision": "V", "duty": ""}


def _cond(key: str, v: Any) -> str:
    unit = COND_UNITS.get(key)
    if unit is None:
        return str(v)
    if isinstance(v, list):
        return " and ".join(_cond(key, x) for x in v)
    if unit == "":
        return f"{v * 100:g} %" if key == "duty" else str(v)
    if unit == "Hz":
        return f"{v / 1e6:g} MHz"
    if unit == "V" and abs(v) >= 0.1:
        return f"{v:g} V"
    if unit == "s":
        return f"{v * 1e12:g} ps"
    return show(v, unit)


def datasheet(spec: dict, report: dict, area: tuple[float, str] | None, unmet: list[dict] | None = None) -> str:
    cell = report["cell"]
    cspec = spec["cells"][cell]
    corners = report["corners"]
    L: list[str] = []
    L.append(f"# {cell}: datasheet")
    L.append("")
    L.append(f"Written by `{report['command']}` at commit {report['commit']} from the files under build/{cell}/ "
             f"(listed below). The figures were made by the commands named with each view. Limits are the "
             f"specification's (spec/drsar.toml, [cells.{cell}.limits]); a limit is never revised.")
    L.append("")
    if cspec.get("function"):
        L.append(f"Function: {cspec['function']}. Ports, in order: {' '.join(cspec['ports'])}.")
        L.append("")
    L.append("Corners (spec [corners], judged in every view of [signoff]): " + "; ".join(
        f"{c} ({spec['corners'][c]['model']} models, {spec['corners'][c]['temp']:g} C, {spec['corners'][c]['vdd']:g} V)"
        for c in corners) + ".")
    cond = {k: v for k, v in cspec.get("conditions", {}).items() if k != "source"}
    if cond:
        L.append("Bench conditions (spec [cells." + cell + ".conditions]): "
                 + ", ".join(f"{k} {_cond(k, v)}" for k, v in cond.items()) + ".")
    L.append("")
    L.append("## Verdict")
    L.append("")
    L.append("| term | verdict | detail |")
    L.append("|---|---|---|")
    for t, rec in report["terms"].items():
        L.append(f"| {TERM_TITLES.get(t, t)} | {rec['verdict'].upper()} | {rec['detail']} |")
    L.append("")
    if report["unlisted_misses"]:
        L.append(f"Misses not on the unmet list: {', '.join(report['unlisted_misses'])}.")
    listed_f = [f"{v} {n}" for v, vd in report["views_data"].items() for n, r in vd["figures"].items()
                if r["verdict"] == "fail" and r.get("unmet_listed")]
    if listed_f:
        L.append(f"Misses on the unmet list (`drsar unmet`): {', '.join(listed_f)}.")
    L.append("")
    for view, vd in report["views_data"].items():
        L.append(f"## {view.capitalize()} figures")
        L.append("")
        hashed = "its sha256 matches the file now" if vd.get("netlist_sha256") else "no sha256 given by the bench"
        L.append(f"Made by `{vd.get('command') or 'unknown command'}` at commit {vd.get('commit') or 'unknown'}"
                 + (f" (netlist {rel(vd['netlist'])}; {hashed})" if vd.get("netlist") else "") + ".")
        L.append("")
        L.append("| figure | " + " | ".join(corners) + " | worst corner | limit | margin | verdict |")
        L.append("|---|" + "---|" * len(corners) + "---|---|---|---|")
        for name, r in vd["figures"].items():
            cells_ = []
            for c in corners:
                cr = r["corners"][c]
                cells_.append(show(cr["value"], r["unit"]) + ("" if cr["verdict"] == "pass" else " (FAIL)"))
            w = r["worst"]
            wtxt = f"{w['corner']}: {show(w['value'], r['unit'])}" if w else "none"
            mtxt = show(w["margin"], r["unit"]) if w else "none"
            sense = "<=" if r["sense"] == "max" else ">="
            on_list = " (on unmet list)" if r["verdict"] == "fail" and r.get("unmet_listed") else ""
            L.append(f"| {name} | " + " | ".join(cells_) + f" | {wtxt} | {sense} {show(r['limit'], r['unit'])} "
                     f"| {mtxt} | {r['verdict'].upper()}{on_list} |")
        L.append("")
        reasons: dict[str, list[str]] = {}
        for n, r in vd["figures"].items():
            for c, cr in r["corners"].items():
                if cr.get("reason"):
                    reasons.setdefault(cr["reason"], []).append(f"{n} at {c}")
        for why, where_ in reasons.items():
            L.append(f"- failed ({', '.join(where_)}): {why}")
        if reasons:
            L.append("")
        mc = vd.get("mc") or {}
        if mc:
            L.append(f"Monte Carlo ({view}, mismatch models): offset before trim")
            L.append("")
            L.append("| corner | n | seed | mean | sigma | 95 % CI of sigma | distinct offsets | sigma with no mismatch "
                     "(at most) |")
            L.append("|---|---|---|---|---|---|---|---|")
            for c, m in mc.items():
                ci = m.get("offset_sigma_ci95")
                citxt = (f"{show(ci[0], 'V')} .. {show(ci[1], 'V')}" if isinstance(ci, list) and len(ci) == 2
                         and all(isinstance(x, (int, float)) for x in ci) else "not given")
                num = lambda x: x if isinstance(x, (int, float)) and not isinstance(x, bool) else None  # noqa: E731
                L.append(f"| {c} | {m.get('mc_n')} | {m.get('mc_seed')} | {show(num(m.get('offset_mean')), 'V')} "
                         f"| {show(num(m.get('offset_sigma')), 'V')} | {citxt} | {m.get('offset_distinct')} "
                         f"| {show(num(m.get('offset_sigma_floor')), 'V')} |")
            L.append("")
        else:
            L.append(f"Monte Carlo ({view}): not run (no Monte Carlo figures in its results).")
            L.append("")
        if vd.get("reset_last"):
            L.append("t_reset is the last of READY's fall, the outputs' fall and the regeneration nodes' return "
                     f"([cells.{cell}.reset]); the last part at each corner: "
                     + ", ".join(f"{c} {part}" for c, part in vd["reset_last"].items()) + ".")
            L.append("")
        L += _crosscheck_table(report, view, corners)
    ref = spec.get("comparators", {}).get(cell, {})
    if ref.get("reference"):
        L.append("## Reference rows")
        L.append("")
        L.append(f"The reference's own values ({ref.get('source', '')}). They belong to the reference's supply and "
                 "full scale and gate nothing; they are printed beside the specification's limits.")
        L.append("")
        L.append("| quantity | reference value | specification's limit |")
        L.append("|---|---|---|")
        lims = cspec.get("limits", {})
        for k, v in ref["reference"].items():
            unit = k.rsplit("_", 1)[-1]
            fig = REFERENCE_FIGURES.get(k, k)
            lim = lims.get(fig)
            ltxt = (f"{'<=' if lim['sense'] == 'max' else '>='} {show(lim['limit'], lim['unit'])}"
                    if lim and "limit" in lim else "not set (on the unmet list)" if lim else "none")
            L.append(f"| {fig} | {show(v, unit)} | {ltxt} |")
        L.append("")
    L.append("## Layout checks")
    L.append("")
    for t in LAYOUT_TERMS:
        rec = report["terms"][t]
        L.append(f"- {TERM_TITLES[t]}: {rec['verdict'].upper()}: {rec['detail']}")
    if area is None:
        L.append(f"- area: not measured (build/{cell}/{cell}.gds was not there)")
    else:
        L.append(f"- area (bounding box of the top cell in the GDS): {area[0]:.6f} mm2 ({area[1]}); reported, "
                 "not judged (the specification's area row is for the whole ADC)")
    L.append("")
    L.append("## Not run or not judged here")
    L.append("")
    unset = [n for n, lim in cspec.get("limits", {}).items() if "limit" not in lim]
    covered = {e.get("ref") for e in unmet or []}
    for n in unset:
        if f"cells.{cell}.limits.{n}" in covered:
            continue
        L.append(f"- {n}: no limit yet ({cspec['limits'][n].get('figure', n)}): not measured, on the unmet list")
    ext = spec["signoff"].get("extraction", "c")
    L.append(f"- the extracted view is the {'C-only (coupling capacitance)' if ext == 'c' else ext} extraction named "
             "in [signoff]; RC extraction is on the unmet list")
    for e in unmet or []:
        if str(e.get("ref", "")).startswith(f"cells.{cell}") and e.get("kind") != "figure":
            L.append(f"- {e['what']}: {e['reason']} (unmet list: {e['id']})")
    L.append("- plots: none (`drsar views` is not built)")
    for key, msg in report["input_errors"].items():
        L.append(f"- {key}: {msg}")
    L.append("- everything else on `drsar unmet` (the one list of unmet rows) is not built or not measured")
    L.append("")
    L.append("Inputs: " + ", ".join(f"{p} ({'not read' if k in report['input_errors'] else 'read'})"
                                    for k, p in report.get("inputs", {}).items()) + ".")
    L.append("")
    return "\n".join(L)


def _crosscheck_table(report: dict, view: str, corners: list[str]) -> list[str]:
    """The independent comparison of a view: bench 1 / independent per figure and corner (drsar crosscheck)."""
    rows = (report.get("crosscheck") or {}).get(view) or {}
    term = report["terms"].get("crosscheck", {})
    L = [f"Independent comparison ({view}; `drsar crosscheck {report['cell']}"
         + (" --extracted" if view == "extracted" else "") + "`, a second bench that shares no measurement code with "
         "the first: see drsar.bench.crosscheck for what they share and how each tolerance is derived): "
         f"{term.get('verdict', 'fail').upper()}."]
    L.append("")
    if not rows:
        L += ["No comparison rows (see the verdict above).", ""]
        return L
    L.append("| figure | " + " | ".join(f"{c}: bench 1 / independent (tolerance)" for c in corners) + " |")
    L.append("|---|" + "---|" * len(corners))
    units = {n: r["unit"] for n, r in report["views_data"][view]["figures"].items()}
    for name, per in rows.items():
        cells_ = []
        for c in corners:
            r = per.get(c)
            if not isinstance(r, dict):
                cells_.append("not compared")
                continue
            num = lambda x: x if isinstance(x, (int, float)) and not isinstance(x, bool) else None  # noqa: E731
            u = units.get(name, "")
            cells_.append(f"{show(num(r.get('bench1')), u)} / {show(num(r.get('independent')), u)} "
                          f"({show(num(r.get('tolerance')), u)}) {str(r.get('verdict', '')).upper()}")
        L.append(f"| {name} | " + " | ".join(cells_) + " |")
    L.append("")
    return L


def main(spec: dict, cell: str, docs: Path | None = None, unmet: list[dict] | None = None) -> int:
    """Judge `cell` from its build files; write build/<cell>/signoff.json and <docs>/<cell>.md (default: the
    checkout's docs/). `unmet` replaces the entries of spec/unmet.toml (tests pass their own)."""
    from . import unmet as unmetmod
    specmod.cell(spec, cell)
    results = load_results(spec, cell)
    entries = unmetmod.load() if unmet is None else unmet
    report = judge(spec, cell, results, entries)
    report["command"] = COMMAND.format(cell=cell)
    report["commit"] = git_commit(repo_root())
    report["inputs"] = results["paths"]
    area = None
    area_error = None
    try:
        area = gds_area(cell)
    except DrsarError as exc:
        area_error = str(exc)
        report["input_errors"]["gds"] = area_error
    report["area_mm2"] = None if area is None else area[0]
    out = build_dir() / cell / "signoff.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=1, sort_keys=False) + "\n")
    doc = (docs or repo_root() / "docs") / f"{cell}.md"
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(datasheet(spec, report, area, entries))
    for t, rec in report["terms"].items():
        print(f"{TERM_TITLES.get(t, t):18s} {rec['verdict'].upper():4s}  {rec['detail']}")
    for view, vd in report["views_data"].items():
        for name, r in vd["figures"].items():
            w = r["worst"]
            wtxt = f"{w['corner']} {show(w['value'], r['unit'])}" if w else "none"
            print(f"  {view:9s} {name:13s} worst {wtxt:>16s}  limit {'<=' if r['sense'] == 'max' else '>='} "
                  f"{show(r['limit'], r['unit'])}  {r['verdict'].upper()}"
                  f"{' (on the unmet list)' if r['verdict'] == 'fail' and r['unmet_listed'] else ''}")
    print(f"wrote {rel(out)} and {rel(doc)}")
    if report["input_errors"]:
        first = next(iter(report["input_errors"].values()))
        n = len(report["input_errors"])
        more = f" (+{n - 1} more)" if n > 1 else ""
        raise DrsarError(f"signoff of {cell} has inputs it cannot judge: {first}{more}")
    if report["layout_failures"]:
        print(f"FAIL: {', '.join(TERM_TITLES[t] for t in report['layout_failures'])} (never on the unmet list)")
    if report["unlisted_misses"]:
        print(f"FAIL: misses not on the unmet list: {', '.join(report['unlisted_misses'])}")
    return report["exit"]
