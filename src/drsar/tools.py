"""Running the sign-off tools: a missing tool, a crash or a time-out is an error, never a pass."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path
from typing import Sequence

from .errors import DrsarError

# Limits by count are used for convergence; this is only a guard against a hung tool.
DEFAULT_TIMEOUT_S = 1800


def require(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise DrsarError(f"tool '{tool}' is not on PATH: install it (see README) and run again")
    return path


def run(cmd: Sequence[str], cwd: Path, log: Path | None = None, timeout: float = DEFAULT_TIMEOUT_S,
        stdin: str | None = None, check: bool = True, env: dict | None = None) -> subprocess.CompletedProcess:
    """Run a tool in `cwd`; write stdout+stderr to `log`; raise DrsarError on a missing tool, time-out or
    (with check) a non-zero exit. The caller still parses the tool's report: exit 0 is never a pass by itself."""
    require(cmd[0])
    try:
        cp = subprocess.run(list(cmd), cwd=cwd, capture_output=True, text=True, timeout=timeout,
                            input=stdin, env=env)
    except subprocess.TimeoutExpired as exc:
        raise DrsarError(f"{cmd[0]} timed out after {timeout:.0f} s in {cwd}") from exc
    if log is not None:
        log.write_text(cp.stdout + ("\n--- stderr ---\n" + cp.stderr if cp.stderr else ""))
    if check and cp.returncode != 0:
        tail = (cp.stderr or cp.stdout).strip().splitlines()[-3:]
        raise DrsarError(f"{cmd[0]} exited {cp.returncode} in {cwd}: {' | '.join(tail)}")
    return cp


def sha256_file(p: Path, what: str = "file") -> str:
    """The sha256 of a file a report was made from; DrsarError when it is not there."""
    import hashlib
    p = Path(p)
    if not p.is_file():
        raise DrsarError(f"{what}: file not found: {p}")
    return hashlib.sha256(p.read_bytes()).hexdigest()


def git_commit(root: Path) -> str:
    """The commit a figure was made at, with '+dirty' when the tree has changes outside docs/ (the datasheets and
    plots there are what `make` writes, not what the figures are made from); 'unknown' outside git."""
    try:
        h = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True,
                           text=True, timeout=30)
        if h.returncode != 0:
            return "unknown"
        d = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)docs"], cwd=root,
                           capture_output=True, text=True, timeout=30)
        return h.stdout.strip() + ("+dirty" if d.stdout.strip() else "")
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"


def write_json(path: Path, data: dict, allow_nan: bool = True) -> Path:
    """A report as JSON, written whole or not at all (a temporary file renamed over the old report)."""
    import json
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(json.dumps(data, indent=2, allow_nan=allow_nan) + "\n")
    tmp.replace(path)
    return path
