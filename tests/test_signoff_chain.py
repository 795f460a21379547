"""`drsar signoff comp4` end to end on a copy of this checkout's build folder (made by `make`, which `make test`
runs first) and on damaged copies of it: the damages the sign-off once let through must now fail their term and
exit 1 (a layout term is never on the unmet list). The copies run in a folder of their own (DRSAR_ROOT with a copy
of the specification, DRSAR_BUILD the copied build folder), so the checkout's docs/ and build/ are never touched.
drsar.flow.chain.verify is tested on every report and link in tests/test_flow_chain.py; here the command's exit
code and its report are checked on the damages named in the sign-off's own history:
- netgen's report, netgen's JSON or KLayout's report cut to half its length;
- a short drawn into the GDS after `drsar lvs`;
- every parasitic capacitor of the extracted netlist set to 0 (the bench result then also ran another netlist)."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest


CELL = "comp4"
REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build" / CELL


def copy_build(tmp: Path) -> Path:
    """The checkout's build/comp4 (without the bench run folders, which sign-off does not read) and the spec."""
    if not (BUILD / "signoff.json").is_file():
        pytest.fail("build/comp4 has no sign-off report: run `make` first (make test does)")
    root = tmp / "root"
    (root / "spec").mkdir(parents=True)
    for f in ("drsar.toml", "unmet.toml"):
        shutil.copy(REPO / "spec" / f, root / "spec" / f)
    def skip(folder: str, names: list[str]) -> list[str]:     # the ngspice run folders of the benches
        return [n for n in names if Path(folder).name == "bench" and (Path(folder) / n).is_dir()]
    shutil.copytree(BUILD, root / "build" / CELL, ignore=skip)
    return root


def signoff(root: Path) -> tuple[int, dict]:
    env = dict(os.environ, DRSAR_ROOT=str(root), DRSAR_BUILD=str(root / "build"))
    cp = subprocess.run([sys.executable, "-m", "drsar.cli", "signoff", CELL], cwd=root, env=env,
                        capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    rep = json.loads((root / "build" / CELL / "signoff.json").read_text())
    return cp.returncode, rep


def failing(rep: dict) -> set[str]:
    return {t for t, r in rep["terms"].items() if r["verdict"] == "fail"}


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    root = copy_build(tmp_path_factory.mktemp("clean"))
    code, rep = signoff(root)
    return code, rep


def test_the_clean_copy_passes_every_layout_term(clean):
    code, rep = clean
    assert rep["layout_failures"] == [], {t: rep["terms"][t]["detail"] for t in rep["layout_failures"]}
    assert not failing(rep) & {"magic_drc", "klayout_drc", "lvs", "port_order", "guard_ring", "extraction", "chain"}


def _cut_half(p: Path) -> None:
    text = p.read_bytes()
    p.write_bytes(text[: len(text) // 2])


DAMAGES = {
    "netgen report cut to half": ("lvs/comp4_lvs.out", _cut_half, "lvs"),
    "netgen JSON cut to half": ("lvs/comp4_lvs.json", _cut_half, "lvs"),
    "KLayout report cut to half": ("drc/comp4_mr.lyrdb", _cut_half, "klayout_drc"),
}


@pytest.mark.parametrize("case", sorted(DAMAGES))
def test_a_tool_report_cut_to_half_fails_its_term(tmp_path, clean, case):
    path, damage, term = DAMAGES[case]
    root = copy_build(tmp_path)
    damage(root / "build" / CELL / path)
    code, rep = signoff(root)
    assert code == 1 and term in failing(rep) and term in rep["layout_failures"], rep["terms"][term]


def test_a_short_drawn_after_lvs_fails_the_chain(tmp_path, clean):
    root = copy_build(tmp_path)
    gds = root / "build" / CELL / f"{CELL}.gds"
    lib = gdstk.read_gds(str(gds))
    top = [c for c in lib.cells if c.name == CELL][0]
    (x0, y0), (x1, y1) = top.bounding_box()
    top.add(gdstk.rectangle((x0, y0), (x1, y0 + 0.3), layer=68, datatype=20))   # met1 across the whole cell
    lib.write_gds(str(gds))
    code, rep = signoff(root)
    assert code == 1 and "chain" in failing(rep)
    assert "the layout changed after" in rep["terms"]["chain"]["detail"]


def test_every_parasitic_capacitor_zeroed_fails(tmp_path, clean):
    root = copy_build(tmp_path)
    net = root / "build" / CELL / "pex" / f"{CELL}_pex.spice"
    net.write_text(re.sub(r"(?m)^(C\S+\s+\S+\s+\S+\s+)\S+", r"\g<1>0", net.read_text()))
    code, rep = signoff(root)
    # the extracted bench result now names a netlist that changed: stale, an input sign-off cannot judge (exit 2)
    assert code == 2 and {"extraction", "chain", "extracted_figures"} <= failing(rep)
