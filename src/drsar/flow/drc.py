"""drsar drc <cell>: Magic drc(full) AND the kit's KLayout deck (sky130A_mr.drc with the specification's flags).

Both counts are read from the tools' own reports; a missing line, an unparsed line, a missing or malformed report
or a crash is an error (DrsarError), never a zero. The cell passes only when both decks report zero errors.
The decks read a copy of the GDS in the run folder; drc.json records its sha256 and the paths and sha256 of the
reports and logs, so that drsar.flow.chain can read them again and tie them to the GDS that is signed off.
Density and fill are not checked here: they belong to a finished tile (see the unmet list)."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import tools
from ..errors import DrsarError
from ..paths import kit_file, rel
from . import magic

COUNT_RE = re.compile(r"^Total DRC errors found: (\d+)$")
KLAYOUT_DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
NOT_CHECKED = ("density and fill (finished tile only: met_min_ca_density and fill are on the unmet list); "
               "Magic DRC runs on a flattened copy of the top cell")


def parse_magic_count(stdout: str) -> int:
    """The number in the one 'Total DRC errors found: N' line that Magic printed between the script's markers."""
    lines = stdout.splitlines()
    try:
        i = lines.index("DRSAR_COUNT_BEGIN")
        j = lines.index("DRSAR_COUNT_END", i)
    except ValueError:
        raise DrsarError("Magic DRC output has no count section (Magic stopped before `drc count total`)")
    found = []
    for line in lines[i + 1:j]:
        s = line.strip()
        if not s:
            continue
        m = COUNT_RE.match(s)
        if m:
            found.append(int(m.group(1)))
        else:
            raise DrsarError(f"Magic DRC count section has an unparsed line: {s!r}")
    if len(found) != 1:
        raise DrsarError(f"Magic DRC count section has {len(found)} 'Total DRC errors found' lines, expected 1")
    return found[0]


def parse_listall(text: str) -> tuple[int, dict[str, int]]:
    """The listall report written by tcl/drc.tcl: (number of error areas, areas per rule message)."""
    rules: dict[str, int] = {}
    boxes = 0
    expect = 0
    current = None
    ended = False
    for n, line in enumerate(text.splitlines(), 1):
        if ended:
            raise DrsarError(f"Magic DRC report: text after END (line {n})")
        if line == "END":
            ended = True
            continue
        parts = line.split("\t")
        if parts[0] == "RULE" and len(parts) == 3 and parts[1].isdigit():
            if current is not None and rules[current] != expect:
                raise DrsarError(f"Magic DRC report: rule {current!r} lists {rules[current]} areas, says {expect}")
            current, expect = parts[2], int(parts[1])
            rules[current] = rules.get(current, 0)
            if expect == 0:
                raise DrsarError(f"Magic DRC report: rule {current!r} with no error area (line {n})")
        elif parts[0] == "BOX" and len(parts) == 2 and current is not None and len(parts[1].split()) == 4:
            try:
                [float(v) for v in parts[1].split()]
            except ValueError:
                raise DrsarError(f"Magic DRC report: unparsed box on line {n}: {line!r}")
            rules[current] += 1
            boxes += 1
        else:
            raise DrsarError(f"Magic DRC report: unparsed line {n}: {line!r}")
    if not ended:
        raise DrsarError("Magic DRC report is truncated (no END line)")
    if current is not None and rules[current] != expect:
        raise DrsarError(f"Magic DRC report: rule {current!r} lists {rules[current]} areas, says {expect}")
    return boxes, rules


def parse_lyrdb(path: Path, cell: str | None = None) -> tuple[int, dict[str, int]]:
    """KLayout's report database: (number of <item>s, items per rule category). Missing or malformed: error."""
    if not path.is_file():
        raise DrsarError(f"KLayout DRC report missing: {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise DrsarError(f"KLayout DRC report {path.name} is malformed: {exc}") from exc
    if root.tag != "report-database":
        raise DrsarError(f"KLayout DRC report {path.name}: root is <{root.tag}>, not <report-database>")
    if root.find("categories") is None:
        raise DrsarError(f"KLayout DRC report {path.name} has no <categories> (the deck did not finish)")
    items = root.find("items")
    if items is None:
        raise DrsarError(f"KLayout DRC report {path.name} has no <items> section")
    if cell is not None:
        top = root.findtext("top-cell")
        if top != cell:
            raise DrsarError(f"KLayout DRC report {path.name} is for top cell {top!r}, not {cell!r}")
    per: dict[str, int] = {}
    n = 0
    for it in items:
        if it.tag != "item":
            raise DrsarError(f"KLayout DRC report {path.name}: unexpected <{it.tag}> in <items>")
        cat = (it.findtext("category") or "").strip().strip("'")
        if not cat:
            raise DrsarError(f"KLayout DRC report {path.name}: an item without a category")
        per[cat] = per.get(cat, 0) + 1
        n += 1
    return n, per


def read_magic(listall: Path, log: Path) -> dict:
    """Magic's DRC figures read from its listall report and its log (the count section between the script's
    markers, and the end-of-script line): the drc.json "magic" record without paths."""
    for p, what in ((listall, "Magic DRC report"), (log, "Magic DRC log")):
        if not p.is_file():
            raise DrsarError(f"{what} missing: {p}")
    text = log.read_text()
    if magic.DONE not in text.splitlines():
        raise DrsarError(f"Magic DRC log {log.name} has no {magic.DONE} line (Magic did not finish, or the log is "
                         "truncated)")
    count = parse_magic_count(text)
    boxes, rules = parse_listall(listall.read_text())
    return {"errors": max(count, boxes), "count_total": count, "listall_areas": boxes, "rules": rules}


def run_magic(spec: dict, gds: Path, cell: str, rundir: Path) -> dict:
    listall = rundir / "magic_listall.txt"
    log = rundir / "magic_drc.log"
    magic.fresh(listall)
    body = magic.load_gds(gds, cell) + "\n" + magic.render("drc.tcl", LISTALL=magic.tcl_quote(listall))
    magic.run(spec, body, rundir, "magic_drc")
    return {**read_magic(listall, log), **magic.file_record({"report": listall, "log": log})}


def klayout_flags(spec: dict) -> list[str]:
    flags = spec["layout"].get("klayout_mr_flags")
    if not isinstance(flags, list) or not flags or not all(isinstance(f, str) and f.isidentifier() for f in flags):
        raise DrsarError("spec: layout.klayout_mr_flags must be a non-empty list of deck switch names")
    return flags


def run_klayout(spec: dict, gds: Path, cell: str, rundir: Path) -> dict:
    deck = kit_file(magic.process(spec), KLAYOUT_DECK)
    report = (rundir / f"{cell}_mr.lyrdb").resolve()
    log = rundir / "klayout_drc.log"
    magic.fresh(report)
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={cell}",
           "-rd", f"report={report}"]
    for f in klayout_flags(spec):
        cmd += ["-rd", f"{f}=1"]
    cmd += ["-rd", "thr=1"]
    tools.run(cmd, cwd=rundir, log=log)
    n, per = parse_lyrdb(report, cell)
    return {"errors": n, "rules": per, "flags": klayout_flags(spec),
            **magic.file_record({"report": report, "log": log})}


def check(spec: dict, cell: str, gds: Path | None = None, rundir: Path | None = None) -> dict:
    """Both decks on a copy of the GDS in the run folder (the bytes whose sha256 drc.json records)."""
    gds = magic.require_gds(gds or magic.default_gds(cell))
    rundir = rundir or magic.step_dir(cell, "drc")
    rundir.mkdir(parents=True, exist_ok=True)
    judged, sha = magic.snapshot_gds(gds, rundir, cell)
    m = run_magic(spec, judged, cell, rundir)
    k = run_klayout(spec, judged, cell, rundir)
    magic.check_unchanged(judged, sha)
    return {"cell": cell, "gds": rel(gds), "gds_sha256": sha, "magic": m, "klayout": k,
            "not_checked": NOT_CHECKED, "pass": m["errors"] == 0 and k["errors"] == 0}


def main(spec: dict, cell: str) -> int:
    rundir = magic.step_dir(cell, "drc")
    out = rundir / "drc.json"
    magic.fresh(out)
    res = check(spec, cell, rundir=rundir)
    tools.write_json(out, res)
    print(f"drc {cell}: Magic drc(full) {res['magic']['errors']} errors, KLayout sky130A_mr "
          f"{res['klayout']['errors']} errors -> {'PASS' if res['pass'] else 'FAIL'} ({rel(out)})")
    return 0 if res["pass"] else 1
