"""Sign-off gates of the flow on the real tools (Magic, KLayout, netgen) and comp4's real layout.

SLOW: every test here named test_slow_* runs Magic, KLayout or netgen (about 1-6 s each). None is skipped: a
missing tool fails the test, as it fails the flow.

LVS alone must fail on a copy of the reference netlist with one device's W (and one with an L) just past
netgen's tolerance, on the larger and on the smaller side (the tolerance is relative to the mean of the two
values: the specification's layout.lvs_wl_tolerance; so the edges are b/a = (1 + tol/2)/(1 - tol/2) and its
inverse, not 1 +- tol), and on one with two ports swapped in the .subckt line (netgen pairs pins by name and still
matches: the port-order check catches it); the same W and L just inside the tolerance must pass, on both sides.
The guard-ring check must fail on a copy of the GDS with one side of the ring cut; both DRC decks must flag a
metal1 shape just under the spacing rule. Faults drawn into copies of the GDS: tests/test_flow_faults.py."""
from __future__ import annotations

import os
import re
from pathlib import Path

import gdstk
import pytest

from drsar import cells
from drsar.errors import DrsarError
from drsar.flow import drc, guardring, lvs, pex
from drsar.layout import tech as T
from drsar.tools import sha256_file

CELL = "comp4"
MARGIN = 1e-4   # "just past" / "just inside": 0.01 % of the value beyond / before the tolerance edge


def edge(spec, side: str = "larger") -> float:
    """The ratio b/a at which netgen's tolerance |a-b| / ((a+b)/2) = tol is reached, with b larger or smaller."""
    tol = spec["layout"]["lvs_wl_tolerance"]
    up = (1 + tol / 2) / (1 - tol / 2)
    return up if side == "larger" else 1 / up


def past(spec, side: str) -> float:
    return edge(spec, side) * (1 + MARGIN if side == "larger" else 1 - MARGIN)


def inside(spec, side: str) -> float:
    return edge(spec, side) * (1 - MARGIN if side == "larger" else 1 + MARGIN)


def tolerances_in_setup_file(spec, models) -> set[float]:
    """The W and L tolerances the kit's netgen setup file gives the cell's device models (its blocks start
    with `set devices {}`, list the models with `lappend devices`, then set each model's tolerance)."""
    text = lvs.setup_file(spec).read_text()
    vals: set[float] = set()
    found = set()
    for block in text.split("set devices {}")[1:]:
        names = set(re.findall(r"lappend devices ([^\n]+)", block))
        names = {n for line in names for n in line.split()}
        hit = names & set(models)
        if hit:
            found |= hit
            vals |= {float(v) for v in re.findall(r"\{[wl]\s+([0-9.]+)\}", block)}
    assert found == set(models), f"setup file lists {found} of {models}"
    return vals


def with_param(ref: Path, out: Path, device: str, param: str, factor: float) -> Path:
    """A copy of the reference with one device's W or L multiplied by `factor`."""
    lines = ref.read_text().splitlines()
    hits = 0
    for i, line in enumerate(lines):
        if line.split()[:1] == [f"X{device}"]:
            old = float(re.search(rf"\b{param}=([0-9.eE+-]+)", line).group(1))
            lines[i] = re.sub(rf"\b{param}=[0-9.eE+-]+", f"{param}={old * factor:.7g}", line)
            hits += 1
    assert hits == 1, f"device X{device} not found once in {ref}"
    out.write_text("\n".join(lines) + "\n")
    return out


def with_ports_swapped(ref: Path, out: Path, a: str, b: str) -> Path:
    text = ref.read_text()
    head = next(l for l in text.splitlines() if l.startswith(f".subckt {CELL} "))
    words = head.split()
    i, j = words.index(a), words.index(b)
    words[i], words[j] = words[j], words[i]
    out.write_text(text.replace(head, " ".join(words)))
    return out


# ------------------------------------------------------------------------------------------------------ LVS
def test_tolerance_matches_the_kit_setup(spec):
    models = spec["cells"][CELL]["devices"]
    assert tolerances_in_setup_file(spec, models) == {spec["layout"]["lvs_wl_tolerance"]}


def test_slow_lvs_clean_passes(spec, design, tmp_path):
    gds, ref = design
    res = lvs.compare(spec, gds, ref, CELL, tmp_path)
    assert res["pass"], res
    assert res["port_order"]["extracted"] == list(spec["cells"][CELL]["ports"])
    assert res["gds_sha256"] == sha256_file(gds) and res["reference_sha256"] == sha256_file(ref)
    assert res["netgen"]["devices"][0] == res["netgen"]["devices"][1] == len(cells.get(CELL).DEVICES)


def test_tolerance_edges_are_relative_to_the_mean(spec):
    tol = spec["layout"]["lvs_wl_tolerance"]
    for side in ("larger", "smaller"):
        a, b = 1.0, edge(spec, side)
        assert abs(a - b) / ((a + b) / 2) == pytest.approx(tol)
    assert edge(spec, "smaller") > 1 - tol and edge(spec, "larger") > 1 + tol


@pytest.mark.parametrize("side", ["larger", "smaller"])
@pytest.mark.parametrize("device, param", [("MT", "w"), ("MT", "l"), ("M1", "w"), ("M19", "l")])
def test_slow_lvs_just_past_tolerance_fails(spec, design, tmp_path, device, param, side):
    gds, ref = design
    bad = with_param(ref, tmp_path / "ref.spice", device, param, past(spec, side))
    res = lvs.compare(spec, gds, bad, CELL, tmp_path / "run")
    assert not res["pass"], res
    n = res["netgen"]
    assert n["property_errors"] or not n["match"] or not n["pins_ok"]


@pytest.mark.parametrize("side", ["larger", "smaller"])
@pytest.mark.parametrize("device, param", [("MT", "w"), ("MT", "l"), ("M19", "l")])
def test_slow_lvs_just_inside_tolerance_passes(spec, design, tmp_path, device, param, side):
    gds, ref = design
    ok = with_param(ref, tmp_path / "ref.spice", device, param, inside(spec, side))
    res = lvs.compare(spec, gds, ok, CELL, tmp_path / "run")
    assert res["pass"], res


def test_slow_lvs_swapped_ports_fail(spec, design, tmp_path):
    gds, ref = design
    bad = with_ports_swapped(ref, tmp_path / "ref.spice", "INP", "INN")
    res = lvs.compare(spec, gds, bad, CELL, tmp_path / "run")
    assert res["netgen"]["match"]          # netgen pairs pins by name: it still matches ...
    assert not res["port_order"]["ok"] and not res["pass"]   # ... the port-order check does not


def test_slow_lvs_missing_reference_or_gds_fails(spec, design, tmp_path):
    gds, ref = design
    with pytest.raises(DrsarError, match="reference netlist not found"):
        lvs.compare(spec, gds, tmp_path / "none.spice", CELL, tmp_path)
    with pytest.raises(DrsarError, match="GDS not found"):
        lvs.compare(spec, tmp_path / "none.gds", ref, CELL, tmp_path)
    with pytest.raises(DrsarError, match="top cell 'nocell' is not in"):
        lvs.extract(spec, gds, "nocell", tmp_path)


# ------------------------------------------------------------------------------------------------------ DRC
def with_met1_beside(gds: Path, out: Path, space: float) -> Path:
    """A copy of the GDS with one extra metal1 rectangle `space` um to the right of the right-most metal1."""
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == CELL)
    m1 = top.get_polygons(layer=68, datatype=20)
    right = max(m1, key=lambda p: p.bounding_box()[1][0])
    (x0, y0), (x1, y1) = right.bounding_box()
    ym = round((y0 + y1) / 2 / 0.005) * 0.005
    top.add(gdstk.rectangle((x1 + space, ym - 0.15), (x1 + space + 0.3, ym + 0.15), layer=68, datatype=20))
    lib.write_gds(str(out))
    return out


def test_slow_drc_clean_passes(spec, design, tmp_path):
    res = drc.check(spec, CELL, design[0], tmp_path)
    assert res["pass"] and res["magic"]["errors"] == 0 and res["klayout"]["errors"] == 0, res
    assert res["gds_sha256"] == sha256_file(design[0])


def test_slow_drc_met1_spacing_just_under_fails_both_decks(spec, design, tmp_path):
    bad = with_met1_beside(design[0], tmp_path / "bad.gds", 0.135)   # met1.2 / m1.2: 0.14 um
    res = drc.check(spec, CELL, bad, tmp_path / "run")
    assert not res["pass"]
    assert res["magic"]["errors"] > 0 and res["klayout"]["errors"] > 0, res
    ok = with_met1_beside(design[0], tmp_path / "ok.gds", 0.14)
    assert drc.check(spec, CELL, ok, tmp_path / "run_ok")["pass"]


def test_slow_drc_missing_gds_or_cell_fails(spec, design, tmp_path):
    with pytest.raises(DrsarError, match="GDS not found"):
        drc.check(spec, CELL, tmp_path / "none.gds", tmp_path)
    lib = gdstk.read_gds(str(design[0]))
    next(c for c in lib.cells if c.name == CELL).name = "other"
    lib.write_gds(str(tmp_path / "renamed.gds"))
    with pytest.raises(DrsarError, match=f"top cell '{CELL}' is not in"):
        drc.check(spec, CELL, tmp_path / "renamed.gds", tmp_path)


# ------------------------------------------------------------------------------------------ tools on PATH
def path_without(tmp: Path, *tools: str) -> str:
    """A PATH of one folder that links every program of the current PATH except `tools`."""
    b = tmp / "bin"
    b.mkdir()
    for d in os.environ.get("PATH", "").split(os.pathsep):
        if not d or not os.path.isdir(d):
            continue
        for name in os.listdir(d):
            src = os.path.join(d, name)
            if name in tools or (b / name).exists() or not os.access(src, os.X_OK) or os.path.isdir(src):
                continue
            (b / name).symlink_to(src)
    return str(b)


@pytest.mark.parametrize("missing", ["magic", "klayout"])
def test_slow_drc_tool_missing_from_path_fails(spec, design, tmp_path, monkeypatch, missing):
    monkeypatch.setenv("PATH", path_without(tmp_path, missing))
    with pytest.raises(DrsarError, match=f"tool '{missing}' is not on PATH"):
        drc.check(spec, CELL, design[0], tmp_path / "run")


@pytest.mark.parametrize("missing", ["magic", "netgen"])
def test_slow_lvs_tool_missing_from_path_fails(spec, design, tmp_path, monkeypatch, missing):
    monkeypatch.setenv("PATH", path_without(tmp_path, missing))
    with pytest.raises(DrsarError, match=f"tool '{missing}' is not on PATH"):
        lvs.compare(spec, design[0], design[1], CELL, tmp_path / "run")


# -------------------------------------------------------------------------------------------- guard ring
def with_ring_cut(gds: Path, out: Path) -> Path:
    """A copy of the GDS with the p-tap guard ring cut through on its right side (tap removed across it)."""
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == CELL)
    top.flatten()
    ptap = gdstk.boolean(top.get_polygons(layer=65, datatype=44), top.get_polygons(layer=94, datatype=20), "and")
    rings = [(r, guardring.holes(r)) for r in ptap]
    ring, holes = max((rh for rh in rings if rh[1]), key=lambda rh: rh[0].area())
    (_, y0), (x1, y1) = ring.bounding_box()
    hx1 = max(h.bounding_box()[1][0] for h in holes)
    ym = (y0 + y1) / 2
    cut = gdstk.rectangle((hx1 - 0.001, ym - 0.3), (x1 + 0.1, ym + 0.3))
    taps = [p for p in top.polygons if (p.layer, p.datatype) == T.TAP]
    for p in taps:
        top.remove(p)
    top.add(*gdstk.boolean(taps, cut, "not", layer=65, datatype=44))
    lib.write_gds(str(out))
    return out


def test_slow_guardring_passes_and_fails_with_a_side_cut(design, tmp_path):
    res = guardring.check(design[0], CELL)
    assert res["pass"] and res["rings"] >= 1 and res["enclosed"] == res["devices"] > 0, res
    cut = guardring.check(with_ring_cut(design[0], tmp_path / "cut.gds"), CELL)
    assert not cut["pass"] and cut["enclosed"] < cut["devices"], cut


# ---------------------------------------------------------------------------------------------------- PEX
def test_slow_pex_c_only_port_order_and_rc_verdict(spec, design, tmp_path):
    gds, ref = design
    res = pex.check(spec, CELL, gds, ref, tmp_path)
    assert res["pass"] and res["port_order"]["ok"], res["port_order"]
    assert res["port_order"]["extracted"] == list(spec["cells"][CELL]["ports"])
    text = Path(tmp_path / f"{CELL}_pex.spice").read_text()
    assert f".subckt {CELL} " in text and res["total_cap_F"] > 0 and res["nets"]
    assert res["netgen"]["ok"] and res["netgen"]["final"] == lvs.MATCH, res["netgen"]
    assert res["plausibility"]["ok"] and res["nfet_bodies"]["ok"], (res["plausibility"], res["nfet_bodies"])
    assert res["netlist_sha256"] == sha256_file(tmp_path / f"{CELL}_pex.spice")
    assert res["gds_sha256"] == sha256_file(gds) and res["reference_sha256"] == sha256_file(ref)
    rc = res["rc"]
    assert rc["status"] in ("trusted", "untrusted") and rc["why"]
    if rc["status"] == "trusted":
        assert all(abs(v - 1) <= pex.RC_TOLERANCE for v in rc["per_net_ratio"].values())
        assert rc["port_order_ok"] and rc["resistors"] > 0
    # the per-net comparison catches the RC netlist as Magic writes it (the coupling double count)
    assert "per_net_ratio_magic" in rc, rc["why"]
    assert max(abs(v - 1) for v in rc["per_net_ratio_magic"].values()) > pex.RC_TOLERANCE


def test_slow_pex_port_order_differs_from_reference_fails(spec, design, tmp_path):
    gds, ref = design
    bad = with_ports_swapped(ref, tmp_path / "ref.spice", "OUTP", "OUTN")
    res = pex.check(spec, CELL, gds, bad, tmp_path / "run", rc=False)
    assert not res["port_order"]["ok"] and not res["pass"]
