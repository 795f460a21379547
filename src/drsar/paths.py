"""Where things live: the repository, the build folder, the process kit."""
from __future__ import annotations

import os
from pathlib import Path

from .errors import DrsarError

PACKAGE = Path(__file__).resolve().parent
TEMPLATES = PACKAGE / "templates"
TCL = PACKAGE / "tcl"


def repo_root() -> Path:
    """The checkout holding spec/drsar.toml (DRSAR_ROOT overrides; else the package's own checkout, else cwd)."""
    env = os.environ.get("DRSAR_ROOT")
    if env:
        return Path(env).resolve()
    for cand in (PACKAGE.parent.parent, Path.cwd()):
        if (cand / "spec" / "drsar.toml").is_file():
            return cand.resolve()
    return Path.cwd().resolve()


def build_dir() -> Path:
    """Generated output (never committed): DRSAR_BUILD overrides, else <repo>/build."""
    env = os.environ.get("DRSAR_BUILD")
    return Path(env).resolve() if env else repo_root() / "build"


def cell_dir(cell: str) -> Path:
    d = build_dir() / cell
    d.mkdir(parents=True, exist_ok=True)
    return d


def system_dir() -> Path:
    """The system model's outputs (plan, weights, energy check, fft, budget): build/system/."""
    d = build_dir() / "system"
    d.mkdir(parents=True, exist_ok=True)
    return d


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrsarError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    return Path(root)


def process_dir(process: str) -> Path:
    d = pdk_root() / process
    if not d.is_dir():
        raise DrsarError(f"process kit '{process}' not found under $PDK_ROOT ({d} is missing)")
    return d


def kit_file(process: str, rel: str) -> Path:
    p = process_dir(process) / rel
    if not p.is_file():
        raise DrsarError(f"kit file missing: $PDK_ROOT/{process}/{rel}")
    return p


def rel(p: Path | str) -> str:
    """A path as the project writes it into reports: relative to the build folder (as build/...) or to the
    checkout, never a machine path; a path outside both is given by its name only."""
    p = Path(p)
    if not p.is_absolute():
        return str(p)
    for base, prefix in ((build_dir(), "build"), (repo_root(), "")):
        try:
            r = p.resolve().relative_to(base.resolve())
            return str(Path(prefix) / r) if prefix else str(r)
        except (ValueError, OSError):
            continue
    return p.name


def from_rel(name: Path | str) -> Path:
    """The file a report names (as rel() writes it): build/... lies in the build folder, anything else relative
    to the checkout; an absolute path stays as it is."""
    p = Path(name)
    if p.is_absolute():
        return p
    return build_dir().joinpath(*p.parts[1:]) if p.parts[:1] == ("build",) else repo_root() / p
