"""Layout faults drawn into COPIES of comp4's GDS (tests/flow_gdsedit.py), each just past the limit of one gate,
which must fail that gate; the clean GDS passes every one.

Guard ring (gdstk only, fast): a gap of one grid step (5 nm) through the ring; a device diffusion one grid step
outside the ring's hole (and, just inside, up to its edge); the licon (and the mcon) cuts of one side removed;
the ring on a net other than VSS (also caught in the extracted netlist: nfet bodies off VSS).
DRC (real tools; the variants run in parallel, once per session): a fault only Magic's deck flags (the nwell
pulled in by 5 nm from the p-diffusions: the KLayout deck sky130A_mr.drc has no nwell enclosure rule), a fault only
the KLayout deck flags (a metal1 vertex 1 nm off the 5 nm grid: Magic snaps it to its own grid when it reads the
GDS, with a read warning, and its DRC reported no error), and a KLayout FEOL case (poly 0.205 um from poly, one grid
step under poly.2, which Magic flags too; 0.21 um passes both).
LVS: one diffusion 5 nm narrower (W 0.5 -> 0.495 um: past the 1 % tolerance on the smaller side, relative to the
mean), one gate 5 nm shorter (L 0.15 -> 0.145 um), two pins' text records written in swapped order (netgen still
matches by name; the port-order check fails).
PEX: the extracted netlist's netgen comparison ignores parasitic capacitors (removed or added, the result stays)
and fails on a device change; every capacitor zeroed fails the plausibility check.
SLOW tests (test_slow_*) run Magic, KLayout or netgen."""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import flow_gdsedit as E
from drsar.flow import guardring, lvs, pex

CELL = "comp4"


def parallel(jobs: dict) -> dict:
    """Run independent tool jobs (name -> function of no argument) in threads; results or exceptions by name."""
    def one(item):
        name, job = item
        try:
            return name, job()
        except Exception as exc:  # reported by the test that reads this entry
            return name, exc
    with ThreadPoolExecutor(max_workers=4) as ex:
        return dict(ex.map(one, jobs.items()))


def result(runs: dict, name: str):
    r = runs[name]
    if isinstance(r, Exception):
        raise r
    return r


# ------------------------------------------------------------------------------------------------ guard ring
def test_guardring_clean_passes(design):
    res = guardring.check(design[0], CELL)
    assert res["pass"] and res["enclosed"] == res["devices"] > 0, res["detail"]
    ring = res["ring"]
    assert ring["on_vss"] and ring["contacts"]["ok"] and ring["contacts"]["has_met1"]


def test_guardring_gap_of_one_grid_step_fails(design, tmp_path):
    res = guardring.check(E.ring_gap(design[0], tmp_path / "gap.gds", CELL, gap=E.GRID), CELL)
    assert not res["pass"] and res["rings"] == 0, res["detail"]


@pytest.mark.parametrize("past, ok", [(0.0, True), (E.GRID, False)])
def test_guardring_diffusion_one_grid_step_outside_the_hole_fails(design, tmp_path, past, ok):
    res = guardring.check(E.diffusion_past_hole(design[0], tmp_path / "d.gds", CELL, past), CELL)
    assert res["pass"] is ok, res["detail"]
    assert (res["enclosed"] == res["devices"]) is ok


@pytest.mark.parametrize("side", guardring.SIDES)
@pytest.mark.parametrize("layer", [guardring.LICON, guardring.MCON])
def test_guardring_contacts_of_one_side_removed_fail(design, tmp_path, side, layer):
    """The damage that passed DRC, LVS and the old ring check: the cuts of one side gone, tap kept."""
    res = guardring.check(E.side_contacts_removed(design[0], tmp_path / "c.gds", CELL, side, layer), CELL)
    kind = "licon" if layer == guardring.LICON else "mcon"
    assert not res["pass"] and res["enclosed"] == res["devices"], res["detail"]
    assert res["ring"]["contacts"]["sides"][kind][side]["cuts"] == 0


def test_guardring_on_another_net_fails(design, tmp_path):
    res = guardring.check(E.ring_net_renamed(design[0], tmp_path / "n.gds", CELL), CELL)
    assert not res["pass"] and res["ring"]["labels"] == ["VSUB"] and not res["ring"]["on_vss"], res["detail"]


def test_slow_ring_on_another_net_fails_in_the_extracted_netlist(spec, design, tmp_path):
    """The same fault seen by `drsar pex`: Magic puts the nfet bodies on the ring's (substrate's) net."""
    gds = E.ring_net_renamed(design[0], tmp_path / "n.gds", CELL)
    res = pex.check(spec, CELL, gds, design[1], tmp_path / "run", rc=False)
    assert not res["nfet_bodies"]["ok"] and not res["pass"]
    assert all(x.endswith("body VSUB") for x in res["nfet_bodies"]["off"])
    assert len(res["nfet_bodies"]["off"]) == res["nfet_bodies"]["nfets"] > 0


# ------------------------------------------------------------------------------------------------------- DRC
DRC_FAULTS = {
    "clean": None,
    "magic_only_nwell": lambda g, o: E.nwell_shrunk(g, o, CELL, E.GRID),
    "klayout_only_offgrid": lambda g, o: E.ring_metal_off_grid(g, o, CELL, 0.001),
    "poly_0.205": lambda g, o: E.poly_beside(g, o, CELL, 0.205),
    "poly_0.21": lambda g, o: E.poly_beside(g, o, CELL, 0.21),
}


@pytest.fixture(scope="module")
def drc_runs(spec, design, tmp_path_factory):
    from drsar.flow import drc
    d = tmp_path_factory.mktemp("drc")

    def job(name, edit):
        gds = design[0] if edit is None else edit(design[0], d / f"{name}.gds")
        return lambda: drc.check(spec, CELL, gds, d / name)
    return parallel({name: job(name, edit) for name, edit in DRC_FAULTS.items()})


def test_slow_drc_clean_passes_both_decks(drc_runs):
    res = result(drc_runs, "clean")
    assert res["pass"] and res["magic"]["errors"] == res["klayout"]["errors"] == 0


def test_slow_drc_fault_only_magic_flags(drc_runs):
    res = result(drc_runs, "magic_only_nwell")
    assert res["magic"]["errors"] > 0 and any("diff/tap.8" in r for r in res["magic"]["rules"]), res["magic"]
    assert res["klayout"]["errors"] == 0, res["klayout"]
    assert not res["pass"]


def test_slow_drc_fault_only_klayout_flags(drc_runs):
    res = result(drc_runs, "klayout_only_offgrid")
    assert res["klayout"]["errors"] > 0 and "m1_OFFGRID" in res["klayout"]["rules"], res["klayout"]
    assert res["magic"]["errors"] == 0, res["magic"]
    assert not res["pass"]


def test_slow_drc_klayout_feol_poly_spacing_one_step_under_fails(drc_runs):
    bad, ok = result(drc_runs, "poly_0.205"), result(drc_runs, "poly_0.21")
    assert bad["klayout"]["rules"].get("poly.2", 0) > 0 and "feol" in bad["klayout"]["flags"], bad["klayout"]
    assert bad["magic"]["errors"] > 0 and not bad["pass"]
    assert ok["pass"], (ok["magic"], ok["klayout"])


# ------------------------------------------------------------------------------------------------------- LVS
LVS_FAULTS = {
    "w_smaller": lambda g, o: E.w_shrunk(g, o, CELL, E.GRID),
    "l_smaller": lambda g, o: E.l_shrunk(g, o, CELL, E.GRID),
    "pins_swapped": lambda g, o: E.labels_swapped(g, o, CELL, "INP", "INN"),
}


@pytest.fixture(scope="module")
def lvs_runs(spec, design, tmp_path_factory):
    d = tmp_path_factory.mktemp("lvs")

    def job(name, edit):
        gds = edit(design[0], d / f"{name}.gds")
        return lambda: lvs.compare(spec, gds, design[1], CELL, d / name)
    return d, parallel({name: job(name, edit) for name, edit in LVS_FAULTS.items()})


def sizes(text: str, key: str) -> set[float]:
    return {float(v) for v in re.findall(rf"\b{key}=([0-9.]+)", text)}


@pytest.mark.parametrize("name, key", [("w_smaller", "w"), ("l_smaller", "l")])
def test_slow_lvs_one_grid_step_smaller_fails(spec, design, lvs_runs, name, key):
    """The layout's W (or L) of some devices one grid step under the reference's, past the tolerance relative to
    the mean: LVS fails on property errors while the circuits still match."""
    d, runs = lvs_runs
    res = result(runs, name)
    ref = sizes(design[1].read_text(), key)
    new = sizes((d / name / f"{CELL}_ext.spice").read_text(), key) - ref
    assert new and all(round(v + E.GRID, 6) in ref for v in new), (new, ref)
    tol = spec["layout"]["lvs_wl_tolerance"]
    assert all(E.GRID / (v + E.GRID / 2) > tol for v in new)
    assert not res["pass"] and res["netgen"]["property_errors"] and res["netgen"]["match"], res["netgen"]


def test_slow_lvs_pins_written_in_swapped_order_fail(spec, lvs_runs):
    res = result(lvs_runs[1], "pins_swapped")
    assert res["netgen"]["match"] and res["netgen"]["pins_ok"]      # netgen pairs pins by name ...
    assert not res["port_order"]["ok"] and not res["pass"]          # ... the port-order check does not
    assert res["port_order"]["extracted"].index("INN") < res["port_order"]["extracted"].index("INP")


# ------------------------------------------------------------------------------------------------------- PEX
@pytest.fixture(scope="module")
def pex_clean(spec, design, tmp_path_factory):
    d = tmp_path_factory.mktemp("pex")
    return d, pex.check(spec, CELL, design[0], design[1], d, rc=False)


def edited_netlist(d: Path, out: Path, edit) -> Path:
    out.write_text(edit((d / f"{CELL}_pex.spice").read_text()))
    return out


def no_caps(text: str) -> str:
    return "".join(l for l in text.splitlines(keepends=True) if not l.startswith("C"))


def big_cap(text: str) -> str:
    return text.replace(".ends", "C999 INP INN 1p\nC998 OUTP VSS 1p\n.ends")


def one_w_past(spec):
    def edit(text: str) -> str:
        tol = spec["layout"]["lvs_wl_tolerance"]
        factor = (1 + tol / 2) / (1 - tol / 2) * 1.0001
        return re.sub(r"^(X0 .* w=)([0-9.]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g}", text,
                      count=1, flags=re.M)
    return edit


def drain_moved(text: str) -> str:
    """The first nfet's first terminal moved onto another net of the cell (a routing change)."""
    m = re.search(r"^(X\d+) (\S+) (.*sky130_fd_pr__nfet_01v8.*)$", text, flags=re.M)
    other = "OUTP" if m.group(2) != "OUTP" else "OUTN"
    return text.replace(m.group(0), f"{m.group(1)} {other} {m.group(3)}")


def test_slow_pex_clean_passes_every_check(pex_clean):
    res = pex_clean[1]
    assert res["pass"] and res["netgen"]["ok"] and res["plausibility"]["ok"] and res["nfet_bodies"]["ok"]
    assert pex.PLAUSIBLE_FACTOR ** -1 <= res["plausibility"]["least_ratio"] <= 1
    assert 1 <= res["plausibility"]["greatest_ratio"] <= pex.PLAUSIBLE_FACTOR


@pytest.mark.parametrize("name, ok", [("no_caps", True), ("big_cap", True), ("w_past", False),
                                      ("drain_moved", False)])
def test_slow_pex_netgen_ignores_capacitors_not_devices(spec, design, pex_clean, tmp_path, name, ok):
    """Removing every capacitor or adding large ones leaves netgen's verdict as it is; one device's W just past
    the tolerance, or one terminal moved to another net, fails."""
    d, _ = pex_clean
    edit = {"no_caps": no_caps, "big_cap": big_cap, "w_past": one_w_past(spec), "drain_moved": drain_moved}[name]
    net = edited_netlist(d, tmp_path / f"{name}.spice", edit)
    assert net.read_text() != (d / f"{CELL}_pex.spice").read_text()
    res = pex.netgen_check(spec, net, design[1], CELL, tmp_path / "ng")
    assert res["ok"] is ok, res


def test_slow_pex_every_capacitor_zeroed_fails(pex_clean, tmp_path):
    d, _ = pex_clean
    net = edited_netlist(d, tmp_path / "zero.spice", lambda t: re.sub(r"^(C\S+ \S+ \S+) \S+$", r"\1 0", t,
                                                                     flags=re.M))
    _, plaus, _ = pex.judge_netlist(net, d / "check" / f"{CELL}.ext", CELL)
    assert not plaus["ok"] and plaus["greatest_ratio"] == 0
    assert all(any(f"routed net {n} has zero" in x for x in plaus["problems"]) for n in plaus["routed_nets"])
