"""drsar unmet: print the one list of unmet rows (spec/unmet.toml) and, with --check, hold it true.

The list names every binding row not yet met, every stretch row (measured or not; stretch rows gate nothing),
every command, cell, proof and fault of the drsar requirements not built yet, and every figure of a built cell
that misses its limit, each with its reason and the best figure reached.

--check compares the list with the sign-off reports (build/<cell>/signoff.json) that exist: it fails when a
judged figure misses and is not listed, or when a listed figure now passes (the list must be made true); and
when an entry's status (the figure a build file gives it, such as the model's ENOB for the ENOB row) cannot be
read. Always
(with or without --check) a list that leaves out a row, proof, fault, unset limit or unbuilt comparator of the
specification, or names a ref that is not in it, is an error (exit 2).
DRC, LVS, port-order and guard-ring errors are never on the list: they fail `drsar signoff`.
"""
from __future__ import annotations

import json
import math
from pathlib import Path
from typing import Any

from . import spec as specmod
from .errors import DrsarError
from .units import show
from .paths import build_dir, repo_root

KINDS = ("binding row", "stretch row", "figure", "limit", "command", "cell", "feature", "proof", "fault",
         "layout", "extraction", "next release")
REQUIRED = ("id", "kind", "what", "reason", "best")



def default_path() -> Path:
    return repo_root() / "spec" / "unmet.toml"


def resolve(spec: dict, ref: str) -> Any:
    """The spec entry a dotted ref names, or DrsarError."""
    try:
        return specmod.entry(spec, ref, "the unmet list")
    except DrsarError:
        raise DrsarError(f"unmet list: ref '{ref}' is not in the specification") from None


def load(path: str | Path | None = None) -> list[dict]:
    """The entries of the unmet list, each checked for its keys; DrsarError names the first bad entry."""
    p = Path(path) if path else default_path()
    data = specmod.read_toml(p, "unmet list", p.name)
    entries = data.get("unmet")
    if not isinstance(entries, list) or not entries:
        raise DrsarError(f"unmet list: {p.name} has no [[unmet]] entries")
    seen: set[str] = set()
    for i, e in enumerate(entries):
        for key in REQUIRED:
            if not isinstance(e.get(key), str) or not e[key].strip():
                raise DrsarError(f"unmet list: entry {e.get('id', i)!r} has no '{key}'")
        if e["id"] in seen:
            raise DrsarError(f"unmet list: id '{e['id']}' appears twice")
        seen.add(e["id"])
        if e["kind"] not in KINDS:
            raise DrsarError(f"unmet list: entry '{e['id']}' has kind {e['kind']!r}, not one of {', '.join(KINDS)}")
        if "views" in e and not (isinstance(e["views"], list) and all(isinstance(v, str) for v in e["views"])):
            raise DrsarError(f"unmet list: entry '{e['id']}': views must be a list of view names")
    return entries


def built(item: dict) -> bool:
    """A fault or proof of the specification that names the test running it (`test = "tests/x.py::name"`) is
    built: it leaves the list (tests/test_unmet.py checks that the named test exists)."""
    return isinstance(item, dict) and isinstance(item.get("test"), str) and "::" in item["test"]


def validate(spec: dict, entries: list[dict]) -> None:
    """Every ref exists in the specification and fits its kind; every row, proof, fault, unset limit and
    unbuilt comparator of the specification is on the list."""
    refs = {}
    for e in entries:
        ref = e.get("ref")
        if ref is None:
            if e["kind"] in ("binding row", "stretch row", "figure", "limit", "proof", "fault"):
                raise DrsarError(f"unmet list: entry '{e['id']}' of kind '{e['kind']}' needs a ref")
            continue
        target = resolve(spec, ref)
        refs.setdefault(ref, []).append(e)
        kind = e["kind"]
        if kind in ("binding row", "stretch row"):
            if not ref.startswith("rows.") or target.get("kind") + " row" != kind:
                raise DrsarError(f"unmet list: entry '{e['id']}' is a {kind} but {ref} is not one")
        if kind == "figure":
            parts = ref.split(".")
            if len(parts) != 4 or parts[0] != "cells" or parts[2] != "limits" or "limit" not in target:
                raise DrsarError(f"unmet list: figure entry '{e['id']}' must name a cell limit that has a number "
                                 f"(cells.<cell>.limits.<figure>), not {ref}")
            for v in e.get("views", []):
                if v not in spec["signoff"]["views"]:
                    raise DrsarError(f"unmet list: entry '{e['id']}' names view '{v}', not in [signoff].views")
        if kind in ("proof", "fault") and built(target):
            raise DrsarError(f"unmet list: entry '{e['id']}': {ref} is built ({target['test']}); take it off the list")
        if kind == "limit" and "limit" in target:
            raise DrsarError(f"unmet list: entry '{e['id']}': {ref} has a limit now; list it as a figure if it misses")
    need = [f"rows.{r}" for r in spec.get("rows", {})]
    need += [f"proofs.{p}" for p, v in spec.get("proofs", {}).items() if not built(v)]
    need += [f"faults.{f}" for f, v in spec.get("faults", {}).items() if not built(v)]
    need += [f"comparators.{c}" for c in spec.get("comparators", {}) if c not in spec.get("cells", {})]
    for cname, cell in spec.get("cells", {}).items():
        need += [f"cells.{cname}.limits.{n}" for n, lim in cell.get("limits", {}).items() if "limit" not in lim]
    missing = [r for r in need if r not in refs]
    if missing:
        raise DrsarError(f"unmet list: the specification's {missing[0]} is not on the list"
                         + (f" (+{len(missing) - 1} more)" if len(missing) > 1 else ""))


def signoff_reports(spec: dict) -> dict[str, dict | str]:
    """build/<cell>/signoff.json for every cell of the specification: the parsed report, or a string saying
    why it is not there or not readable."""
    out: dict[str, dict | str] = {}
    for cell in spec.get("cells", {}):
        p = build_dir() / cell / "signoff.json"
        if not p.is_file():
            out[cell] = f"build/{cell}/signoff.json is absent (run `make` to make it)"
            continue
        try:
            data = json.loads(p.read_text())
            if not isinstance(data, dict) or not isinstance(data.get("views_data"), dict):
                raise ValueError("no views_data")
            out[cell] = data
        except (OSError, ValueError) as exc:
            raise DrsarError(f"build/{cell}/signoff.json is not a sign-off report ({exc})") from exc
    return out


def check_list(spec: dict, entries: list[dict], reports: dict[str, dict | str]) -> list[str]:
    """Problems that make the list untrue against the sign-off reports (empty: the list is true)."""
    problems: list[str] = []
    for cell, rep in reports.items():
        if not isinstance(rep, dict):
            continue
        for view, vd in rep["views_data"].items():
            figs = vd.get("figures")
            if not isinstance(figs, dict):
                problems.append(f"build/{cell}/signoff.json: {view} has no figures")
                continue
            for name, r in figs.items():
                ref = f"cells.{cell}.limits.{name}"
                covering = [e for e in entries if e.get("ref") == ref and e["kind"] == "figure"
                            and view in e.get("views", [view])]
                verdict = r.get("verdict") if isinstance(r, dict) else None
                if verdict not in ("pass", "fail"):
                    problems.append(f"{cell} {view} {name}: the sign-off report gives no verdict")
                elif verdict == "fail" and not covering:
                    problems.append(f"{cell} {view} {name} misses its limit ({_worst_text(r)}) and is not on the "
                                    f"unmet list: add it to spec/unmet.toml with its best figure, for example\n"
                                    + suggest(cell, view, name, r))
                elif verdict == "pass" and covering:
                    problems.append(f"{cell} {view} {name} now passes ({_worst_text(r)}) but is on the unmet list "
                                    f"(entry '{covering[0]['id']}'): take it off spec/unmet.toml")
        # a figure entry naming a view or figure that the report does not hold cannot be judged: say so
    for e in entries:
        if e["kind"] != "figure":
            continue
        cell = e["ref"].split(".")[1]
        rep = reports.get(cell)
        if not isinstance(rep, dict):
            continue
        name = e["ref"].split(".")[3]
        for view in e.get("views", spec["signoff"]["views"]):
            if name not in rep["views_data"].get(view, {}).get("figures", {}):
                problems.append(f"unmet entry '{e['id']}': build/{cell}/signoff.json has no {view} {name}")
    return problems


def suggest(cell: str, view: str, name: str, r: dict) -> str:
    """A [[unmet]] entry for a figure that misses, to be completed with its reason (printed by --check)."""
    corners = r.get("corners", {}) if isinstance(r, dict) else {}
    vals = ", ".join(f"{c} {show(cr['value'], r.get('unit', ''))}" for c, cr in corners.items()
                     if isinstance(cr, dict) and isinstance(cr.get("value"), (int, float)))
    return "\n".join([
        "[[unmet]]",
        f'id = "{cell}_{name}_{view}"',
        f'ref = "cells.{cell}.limits.{name}"',
        f'views = ["{view}"]',
        'kind = "figure"',
        f'what = "{cell} {name} ({view})"',
        'reason = "WHY IT MISSES"',
        f'best = "{_worst_text(r)}' + (f" ({vals})" if vals else "") + '"'])


def _worst_text(r: dict) -> str:
    w = r.get("worst") if isinstance(r, dict) else None
    sense = "<=" if r.get("sense") == "max" else ">="
    lim = r.get("limit")
    unit = r.get("unit", "")
    if not w or not isinstance(w.get("value"), (int, float)) or not isinstance(lim, (int, float)):
        return "not measured at every corner"
    return f"worst {show(w['value'], unit)} at {w['corner']}, limit {sense} {show(lim, unit)}"


def _limit_text(spec: dict, ref: str | None) -> str:
    if not ref:
        return ""
    try:
        t = resolve(spec, ref)
    except DrsarError:
        return ""
    if isinstance(t, dict) and "limit" in t and isinstance(t.get("sense"), str):
        v = t["limit"]
        if isinstance(v, (int, float)) and math.isfinite(v):
            return f" [specification: {'>=' if t['sense'] == 'min' else '<='} {show(v, t.get('unit', ''))}]"
    return ""


def status_of(e: dict) -> tuple[str, str | None]:
    """(the text an entry's status names in a build file, None) or ("", why it cannot be read)."""
    fname, _, key = e["status"].partition("#")
    p = build_dir() / fname
    try:
        cur: Any = json.loads(p.read_text())
        for k in key.split("."):
            cur = cur[k]
    except (OSError, ValueError, KeyError, TypeError):
        return "", f"build/{fname} gives no {key}"
    return str(cur), None


def _best(e: dict, reports: dict[str, dict | str]) -> str:
    best = e["best"]
    if e["kind"] == "figure":
        cell, name = e["ref"].split(".")[1], e["ref"].split(".")[3]
        rep = reports.get(cell)
        if isinstance(rep, dict):
            parts = []
            for view in e.get("views", rep.get("views", [])):
                r = rep["views_data"].get(view, {}).get("figures", {}).get(name)
                if r:
                    parts.append(f"{view}: {_worst_text(r)}")
            if parts:
                best = f"{best}; now {'; '.join(parts)}"
    if e.get("status"):
        text, why = status_of(e)
        best = f"{best}; {why}" if why else f"{best}; build/{e['status'].partition('#')[0]} says: {text}"
    return best


def render(spec: dict, entries: list[dict], reports: dict[str, dict | str]) -> str:
    lines = []
    binding = [e for e in entries if e["kind"] == "binding row"]
    stretch = [e for e in entries if e["kind"] == "stretch row"]
    figures = [e for e in entries if e["kind"] == "figure"]
    rest = [e for e in entries if e["kind"] not in ("binding row", "stretch row", "figure")]
    lines.append(f"drsar unmet: the one list of unmet rows (spec/unmet.toml): {len(binding)} binding rows unmet, "
                 f"{len(figures)} cell figures missing their limits, {len(rest)} items not built; no release is cut "
                 "while a binding row stands here")

    def block(title: str, items: list[dict]) -> None:
        lines.append("")
        lines.append(title)
        if not items:
            lines.append("  (none)")
        for e in items:
            lines.append(f"  {e['id']} ({e['kind']}): {e['what']}{_limit_text(spec, e.get('ref'))}")
            lines.append(f"      reason: {e['reason']}")
            lines.append(f"      best: {_best(e, reports)}")

    block("BINDING ROWS not met (they hold the release):", binding)
    block("CELL FIGURES that miss their limits (judged by drsar signoff):", figures)
    block("STRETCH ROWS (measured and printed; they gate nothing):", stretch)
    block("NOT BUILT YET (commands, cells, proofs, faults, limits, layout, extraction, next release):", rest)
    lines.append("")
    for cell, rep in reports.items():
        if isinstance(rep, dict):
            verdict = str(rep.get("verdict")).upper()
            lines.append(f"sign-off report of {cell}: build/{cell}/signoff.json, verdict {verdict}")
        else:
            lines.append(f"sign-off report of {cell}: {rep}")
    return "\n".join(lines)


def main(spec: dict, check: bool = False, path: str | Path | None = None) -> int:
    entries = load(path)
    validate(spec, entries)
    reports = signoff_reports(spec)
    print(render(spec, entries, reports))
    if not check:
        return 0
    problems = check_list(spec, entries, reports)
    problems += [f"entry '{e['id']}': {why} (run `make` to make it)" for e in entries if e.get("status")
                 for why in [status_of(e)[1]] if why]
    # a built cell (one of [cells]) must have its sign-off report: without it nothing on the list is checked
    problems += [f"{r}: a built cell without a sign-off report cannot be checked against the list"
                 for c, r in reports.items() if not isinstance(r, dict)]
    if problems:
        for p in problems:
            print(f"drsar unmet --check: FAIL: {p}")
        return 1
    print("drsar unmet --check: the list is true against "
          + ", ".join(f"build/{c}/signoff.json" for c in reports))
    return 0
