"""drsar lvs <cell>: Magic extraction + netgen with the kit's setup file, plus the port-order check.

netgen always exits 0, so the verdict is read from its report and JSON: pass only on "Circuits match uniquely."
with no "Property errors were found.", no "Top level cell failed pin matching", no "Netlists do not match", no
black box, and empty property/badnet/badelement lists. netgen pairs top-level pins BY NAME, so two ports swapped
in the reference .subckt line would still match: the reference and extracted .subckt port orders are compared
as written (before any tool reorders them)."""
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
    """netgen's LVS report: the final verdict and the failure lines. A report without a final result is an
    error (netgen stopped early or the file is truncated)."""
    lines = [l.strip() for l in text.splitlines()]
    finals = [m.group(1).strip() for l in lines if (m := FINAL.match(l))]
    if not finals:
        raise DrsarError("netgen report has no 'Final result:' line (netgen stopped early or the report is "
                         "truncated)")
    final = finals[-1]
    bad = {k: any(v in l for l in lines) for k, v in BAD_LINES.items()}
    return {"final": final, "match": final == MATCH, **bad,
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
            "pins_equal": sorted(pins[0]) == sorted(pins[1]) and len(pins[0]) > 0, "pins": pins}


def read_json(path: Path, cell: str) -> dict:
    return parse_json(magic.load_json(path, "netgen JSON"), cell)


def run_netgen(spec: dict, ext: Path, ref: Path, cell: str, rundir: Path) -> tuple[Path, Path, str]:
    report = (rundir / f"{cell}_lvs.out").resolve()
    js = report.with_suffix(".json")
    magic.fresh(report, js)
    cp = tools.run(["netgen", "-batch", "lvs", f"{ext.resolve()} {cell}", f"{ref.resolve()} {cell}",
                    str(setup_file(spec)), str(report), "-json"], cwd=rundir, log=rundir / "netgen.log")
    if not report.is_file():
        raise DrsarError(f"netgen wrote no report ({report}); see {rundir / 'netgen.log'}")
    return report, js, cp.stdout + cp.stderr


def compare(spec: dict, gds: Path, ref: Path, cell: str, rundir: Path) -> dict:
    """LVS of a GDS against a reference netlist file, run in `rundir`; returns the lvs.json record."""
    gds = magic.require_gds(gds)
    ref = Path(ref)
    if not ref.is_file():
        raise DrsarError(f"LVS reference netlist not found: {ref} (run `drsar netlist`)")
    rundir.mkdir(parents=True, exist_ok=True)
    ref_ports = subckt_ports(ref.read_text(), cell, f"reference {ref.name}")
    ext = extract(spec, gds, cell, rundir)
    ext_ports = subckt_ports(ext.read_text(), cell, f"extracted {ext.name}")
    report, js, log = run_netgen(spec, ext, ref, cell, rundir)
    rep = parse_report(report.read_text())
    jsn = read_json(js, cell)
    black = own_black_boxes(rep["black_box"] + [l.strip() for l in log.splitlines() if BLACK_BOX.search(l)])
    property_errors = rep["property_errors"] or jsn["properties"] > 0
    pins_ok = not rep["pin_failure"] and jsn["pins_equal"]
    netgen_ok = (rep["match"] and not property_errors and pins_ok and not rep["no_match"] and not black
                 and jsn["badnets"] == 0 and jsn["badelements"] == 0)
    order_ok = ref_ports == ext_ports and len(ref_ports) > 0
    return {
        "cell": cell, "gds": rel(gds), "reference": rel(ref), "extracted": rel(ext),
        "netgen": {"match": rep["match"], "final": rep["final"], "property_errors": property_errors,
                   "pins_ok": pins_ok, "netlists_do_not_match": rep["no_match"], "black_box": black,
                   "properties": jsn["properties"], "badnets": jsn["badnets"], "badelements": jsn["badelements"],
                   "report": rel(report), "json": rel(js)},
        "port_order": {"reference": ref_ports, "extracted": ext_ports, "ok": order_ok},
        "pass": bool(netgen_ok and order_ok),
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
    magic.write_json(out, res)
    n = res["netgen"]
    print(f"lvs {cell}: netgen '{n['final']}', property errors {n['property_errors']}, pins ok {n['pins_ok']}, "
          f"port order ok {res['port_order']['ok']} -> {'PASS' if res['pass'] else 'FAIL'} ({rel(out)})")
    return 0 if res["pass"] else 1
