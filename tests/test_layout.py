"""The comp4 layout generator (drsar.layout): a GDS with one top cell named after the cell, identical bytes on
every run, every vertex on the 5 nm grid, the pins as met1 pin text in the port order, the latch core mirrored
about the axis, and a closed p-tap ring around every device. Fast checks on the GDS alone; DRC and LVS are the
flow's gates."""
from __future__ import annotations

import gdstk
import pytest

from drsar import cells
from drsar.errors import DrsarError
from drsar.layout import build, primitives, strongarm, tech as T

MOD = cells.get("comp4")


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = build.write_gds("comp4", tmp_path_factory.mktemp("gds") / "comp4.gds")
    return path


@pytest.fixture(scope="module")
def top(gds):
    lib = gdstk.read_gds(str(gds))
    tops = lib.top_level()
    assert len(tops) == 1
    return tops[0]


def polys(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def test_gds_written_with_top_cell_named_after_the_cell(gds, top):
    assert gds.is_file() and gds.stat().st_size > 0
    assert top.name == "comp4"


def test_bytes_identical_on_two_runs(gds, tmp_path):
    again = build.write_gds("comp4", tmp_path / "again.gds")
    assert again.read_bytes() == gds.read_bytes()


def test_every_vertex_on_the_5nm_grid(top):
    for p in top.polygons:
        for x, y in p.points:
            for v in (x, y):
                n = round(v * 1000)
                assert abs(v * 1000 - n) < 1e-6 and n % 5 == 0, (p.layer, p.datatype, x, y)
    for lab in top.labels:
        for v in lab.origin:
            assert round(v * 1000) % 5 == 0 or abs(v * 2000 - round(v * 2000)) < 1e-6


def test_pins_are_met1_pin_text_in_port_order_over_met1(top):
    texts = [lab for lab in top.labels if (lab.layer, lab.texttype) == T.MET1_PIN]
    assert [lab.text for lab in texts] == list(MOD.PORTS)
    # every other text only names an internal net (label purpose), never a port
    others = [lab for lab in top.labels if (lab.layer, lab.texttype) != T.MET1_PIN]
    assert all(lab.texttype == T.LABEL_PURPOSE for lab in others)
    assert not {lab.text for lab in others} & set(MOD.PORTS)
    assert texts == top.labels[:len(MOD.PORTS)]   # pins first: the text order is the extracted port order
    pins = polys(top, T.MET1_PIN)
    met1 = polys(top, T.MET1)
    for lab in texts:
        x, y = lab.origin
        assert any(p.contain(x, y) for p in pins), lab.text
        assert any(p.contain(x, y) for p in met1), lab.text


def test_pins_are_not_under_met2(top):
    met2 = polys(top, T.MET2)
    for lab in [lab for lab in top.labels if (lab.layer, lab.texttype) == T.MET1_PIN]:
        pin = [p for p in polys(top, T.MET1_PIN) if p.contain(*lab.origin)]
        assert not gdstk.boolean(pin, met2, "and"), lab.text


@pytest.fixture(scope="module")
def sa():
    s = strongarm.StrongArm(MOD)
    s.builder = s.build()
    return s


def test_latch_core_mirrored_about_the_axis(sa):
    """Every mirrored pair: diffusions and gate stripes are mirror images about x = 0; the gate contacts too,
    but for the latch nodes' and the output inverters' contacts, which sit on the track of their net (xp's
    and xn's contacts are mirror images of each other in x, on the same heights as a set)."""
    pairs = {frozenset((m.name, m.mirror)) for m in MOD.DEVICES if m.mirror}
    assert pairs == {frozenset(p) for p in (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10"),
                                            ("M11", "M13"), ("M12", "M14"))}
    pairs = [tuple(sorted(p, key=lambda n: sa.mos[n].diff[0])) for p in pairs]
    for a, b in pairs:
        da, db = sa.mos[a].diff, sa.mos[b].diff
        assert (da[0], da[1], da[2], da[3]) == (-db[2], db[1], -db[0], db[3]), (a, b)
        ga, gb = sa.mos[a].g, sa.mos[b].g
        assert sorted((-x, y) for x, y in ga) == sorted(gb), (a, b)
    mt = sa.mos["MT"].diff
    assert mt[0] == -mt[2]


def mirrored(shapes):
    return sorted((-b[2], b[1], -b[0], b[3]) for b in shapes)


def crossing_window(sa):
    """The region where xp and xn cross: between the hood's walls, from below the low track up to the roofs."""
    half = sa.fence - strongarm.MCON_PAD_W - 5
    return [gdstk.rectangle((-half, sa.y1 - 200), (half, sa.ftop - 140))]


def link_window(sa):
    """Where the equalizer's columns are reached: xp's column down to its high track in li1, xn's in met1."""
    eq = sa.mos["M21"]
    half = abs(eq.s.x) + strongarm.H
    return [gdstk.rectangle((-half, sa.ftop - 140), (half, eq.s.li[1] + 10))]


@pytest.mark.parametrize("a, b", [("xp", "xn"), ("dp", "dn"), ("INP", "INN")])
def test_latch_nets_drawn_as_mirror_images(sa, a, b):
    """The shapes of xp and xn (and of dp/dn, INP/INN) on every layer are mirror images of each other, but
    inside the one crossing window on the axis: xp turns from its lower track to its upper one in li1, xn
    crosses over it in met1 (two mcons and a Z between them); and inside the link window above it, where xp
    reaches the equalizer's xp column in li1 and xn its xn column in met1. The windows end short of the hood's
    walls, which are mirror images too, as are the roofs."""
    bld = sa.builder
    window = crossing_window(sa) + link_window(sa) if (a, b) == ("xp", "xn") else []
    for layer in (T.POLY, T.LICON, T.LI, T.MCON, T.MET1, T.VIA, T.MET2):
        pa = gdstk.boolean(gdstk.boolean(bld.gd(layer, a), [], "or"), window, "not")
        pb = gdstk.boolean(gdstk.boolean(bld.gd(layer, b), [], "or"), window, "not")
        for p in pb:
            p.mirror((0, 0), (0, 1))
        diff = gdstk.boolean(pa, pb, "xor")
        assert sum(p.area() for p in diff) == 0, (layer, a, b)
    if window:
        # inside the crossing window the two nets differ: xn crosses in met1, xp has none there
        cross = crossing_window(sa)
        assert gdstk.boolean(bld.gd(T.MET1, b), cross, "and") and not gdstk.boolean(bld.gd(T.MET1, a), cross, "and")


def test_device_sizes_drawn_as_listed(sa):
    for m in MOD.DEVICES:
        d = sa.mos[m.name]
        assert (d.w, d.l) == (round(m.w * 1000), round(m.l * 1000)), m.name
        width = d.diff[3] - d.diff[1] if m.name != "MT" else d.diff[2] - d.diff[0]
        assert width == round(m.w * 1000), m.name


def test_closed_ptap_ring_holds_every_device(top):
    ring = gdstk.boolean(polys(top, T.TAP), [], "or")
    psdm = polys(top, T.PSDM)
    ptap = gdstk.boolean(ring, psdm, "and")
    diff = polys(top, T.DIFF)
    assert diff
    found = False
    for p in ptap:
        # the ring's hole: its bounding box minus the ring, holding every diffusion
        (x0, y0), (x1, y1) = p.bounding_box()
        hole = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), p, "not")
        inside = [h for h in hole if not any(abs(a - b) < 1e-9 for a, b in zip(h.bounding_box()[0], (x0, y0)))]
        if not inside:
            continue
        if not gdstk.boolean(diff, inside, "not"):
            found = True
    assert found


def test_crossing_under_a_hood_of_its_own_nets(sa):
    """Above the crossing window, xn's and xp's met1 roofs (mirror images, one wall each outside the window)
    cover every met1 shape of the crossing, so the crossing faces the latch nodes' own metal rather than CLK or
    the dp/dn risers; no metal of CLK, dp or dn lies between the walls at the height of the crossing."""
    bld = sa.builder
    window = crossing_window(sa)
    inner = gdstk.boolean(gdstk.boolean(bld.gd(T.MET1, "xn"), [], "or"), window, "and")
    assert inner
    x0 = min(p.bounding_box()[0][0] for p in inner)
    x1 = max(p.bounding_box()[1][0] for p in inner)
    roofs = gdstk.boolean(bld.gd(T.MET1, "xp") + bld.gd(T.MET1, "xn"), [], "or")
    # a vertical line through every x of the crossing's met1 meets a roof above the Z (but for the gap on the axis)
    y_top = sa.y2 + strongarm.MCON_PAD_H
    for x in range(int(x0), int(x1) + 1, 5):
        if abs(x) <= T.M1_S // 2:
            continue
        probe = [gdstk.rectangle((x - 1, y_top + 1), (x + 1, sa.ftop))]
        assert gdstk.boolean(probe, roofs, "and"), x
    between = [gdstk.rectangle((-sa.fence + 70, sa.y1), (sa.fence - 70, sa.ftop))]
    for net in ("CLK", "dp", "dn"):
        for layer in (T.MET1, T.MET2):
            assert not gdstk.boolean(bld.gd(layer, net), between, "and"), (net, layer)


def test_no_spacing_clash_between_nets(sa):
    assert primitives.spacing_violations(sa.builder) == []


def test_gate_stripe_over_each_diffusion_is_the_drawn_size(top):
    """Each device's channel (poly over diffusion) is one rectangle of the listed W x L, and the channel count
    is the device count (no stray gate where poly crosses a diffusion)."""
    diff = gdstk.boolean(polys(top, T.DIFF), [], "or")
    poly = gdstk.boolean(polys(top, T.POLY), [], "or")
    chans = gdstk.boolean(diff, poly, "and")
    assert len(chans) == len(MOD.DEVICES)
    sizes = sorted(sorted((round((c.bounding_box()[1][0] - c.bounding_box()[0][0]) * 1000),
                           round((c.bounding_box()[1][1] - c.bounding_box()[0][1]) * 1000))) for c in chans)
    want = sorted(sorted((round(m.w * 1000), round(m.l * 1000))) for m in MOD.DEVICES)
    assert sizes == want
    for c in chans:
        (x0, y0), (x1, y1) = c.bounding_box()
        assert abs(c.area() - (x1 - x0) * (y1 - y0)) < 1e-9


def test_layout_refuses_a_cell_it_does_not_draw():
    """A cell whose devices differ from the plan (a renamed net, a shared diffusion with unequal widths, a
    missing device) is a clear error, never a silently wrong layout."""
    import dataclasses
    import types
    devs = list(MOD.DEVICES)
    cases = [
        [dataclasses.replace(d, s="VSS") if d.name == "M3" else d for d in devs],
        [dataclasses.replace(d, w=round(d.w + 0.1, 3)) if d.name == "M7" else d for d in devs],
        [d for d in devs if d.name != "M20"],
    ]
    for case in cases:
        mod = types.SimpleNamespace(NAME="nokit_cell", PORTS=MOD.PORTS, DEVICES=tuple(case))
        with pytest.raises(DrsarError):
            strongarm.StrongArm(mod)


def test_unknown_cell_is_a_clear_error(tmp_path):
    with pytest.raises(DrsarError):
        build.write_gds("nokit_cell", tmp_path / "x.gds")


def test_off_grid_rectangle_refused():
    b = primitives.Builder()
    with pytest.raises(ValueError):
        b.rect(T.MET1, 0, 0, 142, 140)


def test_internal_nets_named_by_text_labels(top):
    """The internal nets carry one text label each (label purpose, never a pin), so that extraction reports
    them by name; the names are the cell's own net names."""
    others = sorted(lab.text for lab in top.labels if (lab.layer, lab.texttype) != T.MET1_PIN)
    assert others == sorted(strongarm.INTERNAL)
    nets = {m.d for m in MOD.DEVICES} | {m.s for m in MOD.DEVICES} | {m.g for m in MOD.DEVICES}
    assert set(others) <= nets - set(MOD.PORTS)


def netlist_instances() -> dict[str, tuple]:
    """The schematic netlist's instances: name -> (d, g, s, b, model, w, l, ad)."""
    from drsar import netlist
    out = {}
    for line in netlist.render_cell("comp4").splitlines():
        if line.startswith("X"):
            t = line.split()
            prm = dict(p.split("=") for p in t[6:])
            out[t[0][1:]] = (*t[1:6], float(prm["w"]), float(prm["l"]), float(prm["ad"]))
    return out


def test_netlist_and_layout_read_one_device_table(sa):
    """The netlist's instances and the layout's drawn devices are the cell's DEVICES, which the cell builds from
    the one StrongARM topology table (drsar.cells.strongarm) and its own size set: names, nets, models and sizes
    agree device by device."""
    from drsar.cells import strongarm as topo
    inst = netlist_instances()
    names = {r.name for r in topo.TOPOLOGY}
    assert set(inst) == names == {m.name for m in MOD.DEVICES} == set(sa.mos)
    rows = {r.name: r for r in topo.TOPOLOGY}
    for m in MOD.DEVICES:
        r = rows[m.name]
        assert (m.kind, m.d, m.g, m.s, m.role, m.mirror) == (r.kind, r.d, r.g, r.s, r.role, r.mirror), m.name
        assert m.w == MOD.WIDTHS[r.size] and m.l == MOD.L, m.name
        assert inst[m.name][:7] == (m.d, m.g, m.s, m.b, m.model, m.w, m.l), m.name
        assert (sa.mos[m.name].w, sa.mos[m.name].l) == (round(m.w * 1000), round(m.l * 1000)), m.name


def test_size_set_must_name_every_size_key():
    from drsar.cells import strongarm as topo
    widths = dict(MOD.WIDTHS)
    widths.pop("pair")
    with pytest.raises(DrsarError, match="size set"):
        topo.devices(widths, MOD.L)
    with pytest.raises(DrsarError, match="size set"):
        topo.devices({**MOD.WIDTHS, "nokit_key": 1.0}, MOD.L)


def test_netlist_junctions_use_the_layouts_source_drain_extension():
    """One source for the source/drain extension: the schematic netlist's junction areas use the layout's."""
    from drsar import netlist
    assert netlist.SD_EXT * 1000 == pytest.approx(T.SD_EXT)
    for name, (*_, w, _l, ad) in netlist_instances().items():
        assert ad == pytest.approx(w * T.SD_EXT / 1000, rel=1e-5), name


def test_every_reset_node_has_its_reset_pmos_and_ready_ignores_clk():
    """Each node of the specification's [cells.comp4.reset] has a PMOS of its own from VDD, gate CLK; the READY
    gate (every device on rb, rm or READY) has no CLK input, so READY falls only after an output has fallen."""
    from pathlib import Path

    from drsar import spec as specmod
    spec = specmod.load(Path(__file__).resolve().parent.parent / "spec" / "drsar.toml")
    nodes = spec["cells"]["comp4"]["reset"]["nodes"]
    assert nodes
    for node in nodes:
        resets = [m for m in MOD.DEVICES if m.kind == "p" and m.g == "CLK" and {m.d, m.s} == {node, "VDD"}]
        assert len(resets) == 1, node
    ready_logic = [m for m in MOD.DEVICES if {m.d, m.s} & {"rb", "rm", "READY"}]
    assert len(ready_logic) == 6 and all(m.g != "CLK" for m in ready_logic)
