"""drsar lvs <cell>: Magic extraction + netgen with the kit's setup file, plus the port-order check.

netgen always exits 0, so the verdict is read from its report and JSON: pass only on "Circuits match uniquely."
with no "Property errors were found.", no "Top level cell failed pin matching", no "Netlists do not match", no
black box, and empty property/badnet/badelement lists. netgen pairs top-level pins BY NAME, so two ports swapped
in the reference .subckt line would still match: the reference and extracted .subckt port orders are compared
as written (before any tool reorders them).

The report, JSON and log are read together (netgen_record): the circuit summary's device and net counts in the
report must equal those in the JSON, or the files are not one run's. lvs.json records the sha256 of the GDS bytes
judged (a copy in the run folder that the tools read), of the reference, the extracted netlist and netgen's three
outputs, so that drsar.flow.chain can read them again and tie them to the GDS that is signed off."""
from __future__ import annotations

import re
from pathlib import Path

from .. import spec as specmod
from .. import tools
from ..errors import DrsarError
from ..netlist import subckt_ports
from ..paths import kit_file, rel
from . import magic

MATCH = "Circuits match uniquely."
BAD_LINES = {
    "property_errors": "Property errors were found.",
    "pin_failure": "Top level cell failed pin matching",
    "no_match": "Netlists do not match",
}
BLACK_BOX = re.compile(r"black[ -]?box", re.IGNORECASE)
BOX_CELL = re.compile(r"\bcell (\S+)")
# The kit's primitive devices are subcircuit models: netgen compares them as black boxes by design. Any other
# cell reported as a black box (an own cell netgen could not look into) fails LVS.
KIT_DEVICE_PREFIX = "sky130_fd_pr__"
FINAL = re.compile(r"^Final result:\s*(.*)$")
MISMATCH = r"(?:\s*\*\*Mismatch\*\*)?"
COUNT_LINE = {key: re.compile(rf"^Number of {key}: (\d+){MISMATCH}\s*\|\s*Number of {key}: (\d+){MISMATCH}$")
              for key in ("devices", "nets")}


def setup_file(spec: dict) -> Path:
    rel = spec["layout"].get("lvs_setup")
    if not isinstance(rel, str) or not rel:
        raise DrsarError("spec: layout.lvs_setup must name the kit's netgen setup file")
    return kit_file(magic.process(spec), rel)


def extract(spec: dict, gds: Path, cell: str, rundir: Path) -> Path:
    """Magic device extraction of the GDS top cell -> rundir/<cell>_ext.spice (`ext2spice lvs`)."""
    out = (rundir / f"{cell}_ext.spice").resolve()
    magic.fresh(out, rundir / f"{cell}.ext")
    body = magic.load_gds(gds, cell) + "\n" + magic.render("extract_lvs.tcl", SPICE=magic.tcl_quote(out))
    magic.run(spec, body, rundir, "magic_extract")
    if not out.is_file():
        raise DrsarError(f"Magic extraction wrote no netlist ({out})")
    return out


def parse_report(text: str) -> dict:
    """netgen's LVS report: the final verdict, the failure lines and the last circuit summary's device and net
    counts (circuit 1, circuit 2). A report without a final result or a summary, or with a garbled count line, is
    an error (netgen stopped early, or the report is truncated or damaged)."""
    lines = [l.strip() for l in text.splitlines()]
    finals = [m.group(1).strip() for l in lines if (m := FINAL.match(l))]
    if not finals:
        raise DrsarError("netgen report has no 'Final result:' line (netgen stopped early or the report is "
                         "truncated)")
    final = finals[-1]
    counts = {}
    for key, pat in COUNT_LINE.items():
        found = [l for l in lines if l.startswith(f"Number of {key}:")]
        if not found:
            raise DrsarError(f"netgen report has no 'Number of {key}:' line (no circuit summary)")
        m = pat.match(found[-1])
        if not m:
            raise DrsarError(f"netgen report: unparsed line {found[-1]!r}")
        counts[key] = [int(m.group(1)), int(m.group(2))]
    bad = {k: any(v in l for l in lines) for k, v in BAD_LINES.items()}
    return {"final": final, "match": final == MATCH, **bad, **counts,
            "black_box": [l for l in lines if BLACK_BOX.search(l)]}


def own_black_boxes(lines: list[str]) -> list[str]:
    """Black-box lines that name a cell other than a kit device (or name no cell at all)."""
    bad = []
    for line in lines:
        names = BOX_CELL.findall(line)
        if not names or any(not n.startswith(KIT_DEVICE_PREFIX) for n in names):
            bad.append(line)
    return bad


def parse_json(data: object, cell: str) -> dict:
    """netgen's -json output: a list with one entry per compared circuit; the entry named [cell, cell] is the
    top. Returns counts of property, bad-net and bad-element entries over all circuits and the top's pins."""
    if not isinstance(data, list) or not data:
        raise DrsarError("netgen JSON is not a non-empty list of circuits")
    props = badnets = badelems = 0
    top = None
    for ent in data:
        if not isinstance(ent, dict):
            raise DrsarError("netgen JSON: a circuit entry is not an object")
        if "name" in ent:
            for k in ("badnets", "badelements", "pins"):
                if k not in ent:
                    raise DrsarError(f"netgen JSON: circuit {ent['name']} has no '{k}'")
            badnets += len(ent["badnets"])
            badelems += len(ent["badelements"])
            if ent["name"] == [cell, cell]:
                top = ent
        props += len(ent.get("properties", []))
    if top is None:
        raise DrsarError(f"netgen JSON has no comparison of top cell {cell}")
    pins = top["pins"]
    if not (isinstance(pins, list) and len(pins) == 2 and all(isinstance(p, list) for p in pins)):
        raise DrsarError("netgen JSON: the top cell's pins are not two lists")
    return {"properties": props, "badnets": badnets, "badelements": badelems,
            "pins_equal": sorted(pins[0]) == sorted(pins[1]) and len(pins[0]) > 0, "pins": pins,
            "devices": [_device_total(c) for c in _pair(top, "devices")], "nets": _pair(top, "nets")}


def _pair(top: dict, key: str) -> list:
    v = top.get(key)
    if not (isinstance(v, list) and len(v) == 2):
        raise DrsarError(f"netgen JSON: the top cell's '{key}' is not a pair (circuit 1, circuit 2)")
    return v


def _device_total(classes: object) -> int:
    """The number of devices of one circuit from netgen JSON's [[class, count], ...] list."""
    if not isinstance(classes, list) or not all(isinstance(c, list) and len(c) == 2 and isinstance(c[1], int)
                                                for c in classes):
        raise DrsarError("netgen JSON: the top cell's device list is not [[class, count], ...]")
    return sum(c[1] for c in classes)


def read_json(path: Path, cell: str) -> dict:
    return parse_json(magic.load_json(path, "netgen JSON"), cell)


def run_netgen(setup: Path, ext: Path, ref: Path, cell: str, rundir: Path, name: str) -> dict:
    """netgen LVS of `ext` (circuit 1) against `ref` (circuit 2) with a setup file; returns the paths of its
    report, JSON and log (rundir/<name>.out, .json, .log)."""
    files = {"report": (rundir / f"{name}.out").resolve(), "json": (rundir / f"{name}.json").resolve(),
             "log": (rundir / f"{name}.log").resolve()}
    magic.fresh(*files.values())
    tools.run(["netgen", "-batch", "lvs", f"{ext.resolve()} {cell}", f"{ref.resolve()} {cell}", str(setup),
               str(files["report"]), "-json"], cwd=rundir, log=files["log"])
    if not files["report"].is_file():
        raise DrsarError(f"netgen wrote no report ({files['report']}); see {files['log']}")
    return files


def netgen_record(files: dict[str, Path], cell: str) -> dict:
    """netgen's verdict read from its report, JSON and log (the lvs.json "netgen" record without paths). A missing
    or garbled file, or a report and JSON that disagree on the circuits' device and net counts, is an error."""
    for key in ("report", "log"):
        if not Path(files[key]).is_file():
            raise DrsarError(f"netgen {key} missing: {files[key]}")
    rep = parse_report(Path(files["report"]).read_text())
    jsn = read_json(Path(files["json"]), cell)
    for key in ("devices", "nets"):
        if rep[key] != jsn[key]:
            raise DrsarError(f"netgen report and JSON disagree on the number of {key} ({rep[key]} vs "
                             f"{jsn[key]}): not the output of one run")
    log = Path(files["log"]).read_text()
    black = own_black_boxes(rep["black_box"] + [l.strip() for l in log.splitlines() if BLACK_BOX.search(l)])
    return {"match": rep["match"], "final": rep["final"],
            "property_errors": rep["property_errors"] or jsn["properties"] > 0,
            "pins_ok": not rep["pin_failure"] and jsn["pins_equal"], "netlists_do_not_match": rep["no_match"],
            "black_box": black, "properties": jsn["properties"], "badnets": jsn["badnets"],
            "badelements": jsn["badelements"], "devices": rep["devices"], "nets": rep["nets"]}


def netgen_ok(rec: dict) -> bool:
    return bool(rec["match"] and not rec["property_errors"] and rec["pins_ok"] and not rec["netlists_do_not_match"]
                and not rec["black_box"] and rec["badnets"] == 0 and rec["badelements"] == 0)


def compare(spec: dict, gds: Path, ref: Path, cell: str, rundir: Path) -> dict:
    """LVS of a GDS against a reference netlist file, run in `rundir`; returns the lvs.json record."""
    gds = magic.require_gds(gds)
    ref = Path(ref)
    if not ref.is_file():
        raise DrsarError(f"LVS reference netlist not found: {ref} (run `drsar netlist`)")
    rundir.mkdir(parents=True, exist_ok=True)
    judged, gds_sha = magic.snapshot_gds(gds, rundir, cell)
    ref_sha = tools.sha256_file(ref, "LVS reference")
    ref_ports = subckt_ports(ref.read_text(), cell, f"reference {ref.name}")
    ext = extract(spec, judged, cell, rundir)
    ext_ports = subckt_ports(ext.read_text(), cell, f"extracted {ext.name}")
    files = run_netgen(setup_file(spec), ext, ref, cell, rundir, f"{cell}_lvs")
    rec = netgen_record(files, cell)
    magic.check_unchanged(judged, gds_sha)
    if tools.sha256_file(ref, "LVS reference") != ref_sha:
        raise DrsarError(f"LVS reference {ref} changed during the run: run LVS again")
    order_ok = ref_ports == ext_ports and len(ref_ports) > 0
    return {
        "cell": cell, "gds": rel(gds), "gds_sha256": gds_sha, "reference": rel(ref), "reference_sha256": ref_sha,
        "extracted": rel(ext), "extracted_sha256": tools.sha256_file(ext, "extracted netlist"),
        "netgen": {**rec, **magic.file_record(files)},
        "port_order": {"reference": ref_ports, "extracted": ext_ports, "ok": order_ok},
        "pass": bool(netgen_ok(rec) and order_ok),
    }


def reference_path(cell: str) -> Path:
    """The cell's reference subcircuit, (re)written from its source by drsar.netlist (the same file the
    netlist step writes and the benches simulate), so LVS never reads a stale copy."""
    from .. import netlist
    return netlist.write_cell(cell)


def main(spec: dict, cell: str) -> int:
    rundir = magic.step_dir(cell, "lvs")
    out = rundir / "lvs.json"
    magic.fresh(out)
    res = compare(spec, magic.default_gds(cell), reference_path(cell), cell, rundir)
    spec_ports = list(specmod.cell(spec, cell)["ports"])
    res["port_order"]["specification"] = spec_ports
    if res["port_order"]["reference"] != spec_ports:
        res["port_order"]["ok"] = False
        res["pass"] = False
    tools.write_json(out, res)
    n = res["netgen"]
    print(f"lvs {cell}: netgen '{n['final']}', property errors {n['property_errors']}, pins ok {n['pins_ok']}, "
          f"port order ok {res['port_order']['ok']} -> {'PASS' if res['pass'] else 'FAIL'} ({rel(out)})")
    return 0 if res["pass"] else 1
