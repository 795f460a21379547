"""spec/drsar.toml: the one specification. Loaded and checked here; every bench and check reads it."""
from __future__ import annotations

import math
import tomllib
from pathlib import Path
from typing import Any

from .errors import DrsarError
from .paths import repo_root

SENSES = ("min", "max")
ROW_KINDS = ("binding", "stretch")


def default_path() -> Path:
    return repo_root() / "spec" / "drsar.toml"


def _need(d: dict, key: str, where: str, typ: type | tuple = object) -> Any:
    if key not in d:
        raise DrsarError(f"spec: {where} has no '{key}'")
    v = d[key]
    if typ is not object and not isinstance(v, typ):
        raise DrsarError(f"spec: {where}.{key} must be {getattr(typ, '__name__', typ)}, got {v!r}")
    return v


def _num(d: dict, key: str, where: str) -> float:
    v = _need(d, key, where)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise DrsarError(f"spec: {where}.{key} must be a finite number, got {v!r}")
    return float(v)


def _limit(lim: dict, where: str, require_limit: bool = True) -> None:
    _need(lim, "source", where, str)
    sense = _need(lim, "sense", where, str)
    if sense not in SENSES:
        raise DrsarError(f"spec: {where}.sense must be 'min' or 'max', got {sense!r}")
    _need(lim, "unit", where, str)
    if require_limit or "limit" in lim:
        _num(lim, "limit", where)


def validate(spec: dict) -> dict:
    """Check the structure every consumer relies on; raise DrsarError naming the first bad entry."""
    meta = _need(spec, "meta", "top level", dict)
    _need(meta, "process", "meta", str)
    corners = _need(spec, "corners", "top level", dict)
    if not corners:
        raise DrsarError("spec: [corners] is empty")
    for name, c in corners.items():
        where = f"corners.{name}"
        for key in ("model", "model_mc", "source"):
            _need(c, key, where, str)
        if _num(c, "vdd", where) <= 0:
            raise DrsarError(f"spec: {where}.vdd must be positive")
        _num(c, "temp", where)
    so = _need(spec, "signoff", "top level", dict)
    for c in _need(so, "corners", "signoff", list):
        if c not in corners:
            raise DrsarError(f"spec: signoff.corners names '{c}', which is not in [corners]")
    rows = _need(spec, "rows", "top level", dict)
    for name, r in rows.items():
        where = f"rows.{name}"
        if _need(r, "kind", where, str) not in ROW_KINDS:
            raise DrsarError(f"spec: {where}.kind must be one of {ROW_KINDS}")
        _limit(r, where)
    for path, lim in budget_limits(spec):
        _limit(lim, path)
        _need(lim, "derivation", path, str)
    for cname, cell in spec.get("cells", {}).items():
        where = f"cells.{cname}"
        _need(cell, "source", where, str)
        _need(cell, "ports", where, list)
        for lname, lim in _need(cell, "limits", where, dict).items():
            if "limit_from" in lim and not lim.get("_resolved"):
                _resolve_limit_from(spec, lim, f"{where}.limits.{lname}")
            _limit(lim, f"{where}.limits.{lname}", require_limit=False)
            if "limit" not in lim:
                _need(lim, "derivation", f"{where}.limits.{lname}", str)
    for section in ("dac", "comparators", "proofs", "faults", "layout"):
        blk = _need(spec, section, "top level", dict)
        items = blk.values() if section in ("comparators", "proofs", "faults") else [blk]
        for item in items:
            _need(item, "source", section, str)
    return spec


def budget_limits(spec: dict) -> list[tuple[str, dict]]:
    """Every table under [budgets] that carries a limit, with its dotted path."""
    out: list[tuple[str, dict]] = []

    def walk(d: Any, path: str) -> None:
        if not isinstance(d, dict):
            return
        if "limit" in d or "sense" in d:
            out.append((path, d))
            return
        for k, v in d.items():
            walk(v, f"{path}.{k}")

    walk(spec.get("budgets", {}), "budgets")
    return out


def entry(spec: dict, ref: str, where: str) -> Any:
    """The entry a dotted name ("budgets.timing.reset") points to; DrsarError naming `where` when it is not there."""
    cur: Any = spec
    for part in ref.split("."):
        if not isinstance(cur, dict) or part not in cur:
            raise DrsarError(f"spec: {where} names {ref}, which is not in the specification")
        cur = cur[part]
    return cur


def _resolve_limit_from(spec: dict, lim: dict, where: str) -> None:
    """A cell limit that names its number's place (limit_from = "budgets....") gets the number from there: a
    limit is typed once. Typing it too, or a sense or unit that differs from the source's, is an error."""
    ref = _need(lim, "limit_from", where, str)
    if "limit" in lim:
        raise DrsarError(f"spec: {where} has both limit and limit_from (a limit is typed once)")
    cur = entry(spec, ref, f"{where}.limit_from")
    if not isinstance(cur, dict) or "limit" not in cur:
        raise DrsarError(f"spec: {where}.limit_from names {ref}, which has no limit")
    for key in ("sense", "unit"):
        if lim.get(key, cur.get(key)) != cur.get(key):
            raise DrsarError(f"spec: {where}.{key} differs from {ref}.{key}")
        lim[key] = cur[key]
    lim["limit"] = _num(cur, "limit", ref)
    lim["_resolved"] = True        # a spec validated again (tests do) keeps its resolved number


def read_toml(p: Path, what: str, shown: str | None = None) -> dict:
    """A TOML file as a dict; DrsarError (prefixed with `what`) when it is missing or not valid TOML."""
    shown = shown or str(p)
    if not p.is_file():
        raise DrsarError(f"{what}: file not found: {shown}")
    try:
        with p.open("rb") as fh:
            return tomllib.load(fh)
    except tomllib.TOMLDecodeError as exc:
        raise DrsarError(f"{what}: {shown} is not valid TOML: {exc}") from exc


def load(path: str | Path | None = None) -> dict:
    p = Path(path) if path else default_path()
    return validate(read_toml(p, "spec"))


def corner(spec: dict, name: str) -> dict:
    if name not in spec["corners"]:
        known = ", ".join(spec["corners"])
        raise DrsarError(f"unknown corner '{name}' (the specification has: {known})")
    return {"name": name, **spec["corners"][name]}


def signoff_corners(spec: dict) -> list[dict]:
    return [corner(spec, c) for c in spec["signoff"]["corners"]]


def cell(spec: dict, name: str) -> dict:
    cells = spec.get("cells", {})
    if name not in cells:
        raise DrsarError(f"unknown cell '{name}' (built so far: {', '.join(cells) or 'none'})")
    return cells[name]


def cell_limits(spec: dict, name: str) -> dict[str, dict]:
    """The limits of a cell that carry a number (limits still to be derived are left out; they are unmet)."""
    return {k: v for k, v in cell(spec, name)["limits"].items() if "limit" in v}
