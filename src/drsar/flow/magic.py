"""Magic in batch: Tcl templates from src/drsar/tcl/, one run folder per step, a sentinel that proves the script
ran to its end. A Tcl error, a crash, a missing sentinel or a missing tool is a DrsarError, never a pass."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path
from typing import Any

from .. import tools
from ..errors import DrsarError
from ..paths import TCL, cell_dir, kit_file, rel

DONE = "DRSAR_DONE"
FAIL = "DRSAR_ERROR:"
_TOKEN = re.compile(r"@([A-Z_]+)@")

# Wrapped around every template: a Tcl error inside ends Magic with a line the caller turns into a DrsarError.
_WRAP = """\
if {[catch {
%s
} drsar_err]} {
    puts stdout "%s $drsar_err"
    quit -noprompt
}
puts stdout "%s"
quit -noprompt
"""


def process(spec: dict) -> str:
    return spec["meta"]["process"]


def magicrc(spec: dict) -> Path:
    p = process(spec)
    return kit_file(p, f"libs.tech/magic/{p}.magicrc")


def tcl_quote(value: object) -> str:
    """A value as one Tcl word in braces (paths and names from the project hold no braces)."""
    s = str(value)
    if any(c in s for c in "{}\\\n"):
        raise DrsarError(f"value {s!r} cannot be passed to Magic (braces, backslash or newline)")
    return "{" + s + "}"


def render(template: str, **subs: object) -> str:
    """Fill the @NAME@ tokens of src/drsar/tcl/<template>; every token must be given and every value used."""
    path = TCL / template
    if not path.is_file():
        raise DrsarError(f"Tcl template missing: {path.name} (the package is incomplete)")
    text = path.read_text()
    wanted = set(_TOKEN.findall(text))
    given = set(subs)
    if wanted != given:
        raise DrsarError(f"Tcl template {template}: tokens {sorted(wanted)} but values for {sorted(given)}")
    return _TOKEN.sub(lambda m: str(subs[m.group(1)]), text)


def run(spec: dict, body: str, rundir: Path, name: str, timeout: float = tools.DEFAULT_TIMEOUT_S) -> str:
    """Run a Tcl body in Magic (no graphics) with the kit's startup file; return Magic's stdout.

    The script is written to rundir/<name>.tcl and the output to rundir/<name>.log."""
    rundir.mkdir(parents=True, exist_ok=True)
    script = rundir / f"{name}.tcl"
    script.write_text(_WRAP % (body, FAIL, DONE))
    rc = magicrc(spec)
    cp = tools.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=rundir,
                   log=rundir / f"{name}.log", timeout=timeout, stdin="", check=False)
    out = cp.stdout
    for line in out.splitlines():
        if line.startswith(FAIL):
            raise DrsarError(f"magic {name} failed in {rundir}: {line[len(FAIL):].strip()}")
    if cp.returncode != 0:
        raise DrsarError(f"magic {name} exited {cp.returncode} in {rundir} (see {name}.log)")
    if DONE not in out.splitlines():
        raise DrsarError(f"magic {name} did not run to its end in {rundir} (no {DONE} line; see {name}.log)")
    return out


def load_gds(gds: Path, cell: str) -> str:
    """Tcl that reads a GDS and opens its top cell; a missing top cell is a Tcl error."""
    return render("load_gds.tcl", GDS=tcl_quote(gds.resolve()), CELL=tcl_quote(cell))


def default_gds(cell: str) -> Path:
    return cell_dir(cell) / f"{cell}.gds"


def require_gds(gds: Path) -> Path:
    gds = Path(gds)
    if not gds.is_file():
        raise DrsarError(f"GDS not found: {gds} (run `drsar gds <cell>` first)")
    return gds.resolve()


def snapshot_gds(gds: Path, rundir: Path, cell: str) -> tuple[Path, str]:
    """Copy the GDS into the run folder; the tools read the copy. Returns (copy, sha256 of the copy), so the hash a
    report records is the hash of the very bytes judged. A GDS that changes while it is copied is an error."""
    gds = require_gds(gds)
    before = tools.sha256_file(gds, "GDS")
    rundir.mkdir(parents=True, exist_ok=True)
    copy = (rundir / f"{cell}.judged.gds").resolve()
    if copy == gds:
        raise DrsarError(f"the GDS to judge is the run folder's own copy ({gds}): give the cell's GDS")
    shutil.copyfile(gds, copy)
    judged = tools.sha256_file(copy, "GDS copy")
    if not before == judged == tools.sha256_file(gds, "GDS"):
        raise DrsarError(f"GDS {gds} changed while it was read: run the step again")
    return copy, judged


def check_unchanged(copy: Path, sha: str) -> None:
    """The run folder's GDS copy still holds the bytes hashed before the tools ran."""
    if tools.sha256_file(copy, "GDS copy") != sha:
        raise DrsarError(f"the judged GDS copy {copy} changed during the run: run the step again")


def file_record(files: dict[str, Path]) -> dict:
    """Paths (relative, drsar.paths.rel) and sha256 of a step's output files, for the chain to read again."""
    out = {}
    for key, p in files.items():
        out[key] = rel(p)
        out[f"{key}_sha256"] = tools.sha256_file(p, key)
    return out


def step_dir(cell: str, step: str) -> Path:
    d = cell_dir(cell) / step
    d.mkdir(parents=True, exist_ok=True)
    return d




def load_json(path: Path, what: str, missing_hint: str = "") -> Any:
    """A JSON file's content; a missing file or bad JSON is a DrsarError naming `what`."""
    if not path.is_file():
        raise DrsarError(f"{what} missing: {path}{missing_hint}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise DrsarError(f"{what} {path.name} is malformed: {exc}") from exc


def read_json(path: Path, keys: tuple[str, ...] = ()) -> dict:
    """A step's JSON hand-over; a missing file, bad JSON or a missing key is a DrsarError."""
    data = load_json(path, "step JSON", " (run the step that writes it)")
    if not isinstance(data, dict):
        raise DrsarError(f"{path} does not hold a JSON object")
    for k in keys:
        if k not in data:
            raise DrsarError(f"{path} has no '{k}'")
    return data


def fresh(*paths: Path) -> None:
    """Remove a step's old outputs so that a stale report can never be read as this run's."""
    for p in paths:
        if p.is_file() or p.is_symlink():
            p.unlink()
