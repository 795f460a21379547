"""Planted layout faults for the sign-off flow's tests: each function writes an edited COPY of a GDS.

Features are found by layer and geometry (the guard ring as the p-tap region with a hole, gates as poly over
diffusion, a free spot beside a shape), never by fixed coordinates: the cell's layout may change. Every edit snaps
to the 5 nm grid unless it is meant to be off it. The top cell is flattened first."""
from __future__ import annotations

import datetime
from pathlib import Path

import gdstk

from drsar.flow import guardring as G

GRID = 0.005
TIMESTAMP = datetime.datetime(2000, 1, 1)
from drsar.layout.tech import NPC, NWELL, POLY  # noqa: E402

FEOL_NEIGHBOURS = (G.DIFF, G.TAP, POLY, G.LICON, NPC)


def snap(v: float) -> float:
    return round(v / GRID) * GRID


def open_top(gds: Path, cell: str) -> tuple[gdstk.Library, gdstk.Cell]:
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == cell)
    top.flatten()
    return lib, top


def save(lib: gdstk.Library, out: Path) -> Path:
    lib.write_gds(str(out), timestamp=TIMESTAMP)
    return out


def shapes(top: gdstk.Cell, ld: tuple[int, int]) -> list[gdstk.Polygon]:
    return [p for p in top.polygons if (p.layer, p.datatype) == ld]


def replace(top: gdstk.Cell, ld: tuple[int, int], new: list[gdstk.Polygon]) -> None:
    top.remove(*shapes(top, ld))
    for p in new:
        p.layer, p.datatype = ld
    top.add(*new)


def bbox(p) -> tuple[float, float, float, float]:
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0, y0, x1, y1


def ring(top: gdstk.Cell) -> tuple[gdstk.Polygon, list[gdstk.Polygon]]:
    """The largest p-tap region with a hole, and its holes."""
    ptap = gdstk.boolean(G._layer(top, G.TAP), G._layer(top, G.PSDM), "and", precision=G.PRECISION)
    rings = [(r, h) for r in ptap if (h := G.holes(r))]
    assert rings, "no guard ring in the layout"
    return max(rings, key=lambda rh: rh[0].area())


def hole_box(holes: list[gdstk.Polygon]) -> tuple[float, float, float, float]:
    boxes = [bbox(h) for h in holes]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


# ------------------------------------------------------------------------------------------------ guard ring
def ring_gap(gds: Path, out: Path, cell: str, gap: float = GRID) -> Path:
    """A slot `gap` wide cut through the ring's tap across its right side, half way up."""
    lib, top = open_top(gds, cell)
    region, holes = ring(top)
    _, hy0, hx1, hy1 = hole_box(holes)
    X1 = bbox(region)[2]
    ym = snap((hy0 + hy1) / 2)
    slot = gdstk.rectangle((hx1 - GRID, ym), (X1 + GRID, ym + gap))
    replace(top, G.TAP, gdstk.boolean(shapes(top, G.TAP), slot, "not", precision=G.PRECISION))
    return save(lib, out)


def diffusion_past_hole(gds: Path, out: Path, cell: str, past: float) -> Path:
    """The device diffusion nearest the hole's right edge stretched right to `past` beyond that edge (0: up to
    the edge, still inside)."""
    lib, top = open_top(gds, cell)
    _, holes = ring(top)
    hx1 = hole_box(holes)[2]
    diff = max(G._merge(shapes(top, G.DIFF)), key=lambda p: bbox(p)[2])
    x1 = bbox(diff)[2]
    ys = sorted(y for x, y in diff.points if abs(x - x1) < 1e-6)
    top.add(gdstk.rectangle((x1 - GRID, ys[0]), (hx1 + past, ys[-1]), layer=G.DIFF[0], datatype=G.DIFF[1]))
    return save(lib, out)


def side_contacts_removed(gds: Path, out: Path, cell: str, side: str, layer=G.LICON) -> Path:
    """Every cut of `layer` on one side of the ring removed (tap, li1 and metal kept)."""
    lib, top = open_top(gds, cell)
    region, holes = ring(top)
    (x0, y0, x1, y1), _, _ = G.side_boxes(region, holes)[side]
    gone = [c for c in shapes(top, layer)
            if x0 <= G._centre(c)[0] <= x1 and y0 <= G._centre(c)[1] <= y1 and region.contain(G._centre(c))]
    assert gone, f"no {layer} cut on the ring's {side} side"
    top.remove(*gone)
    return save(lib, out)


def ring_net_renamed(gds: Path, out: Path, cell: str, old: str = "VSS", new: str = "VSUB") -> Path:
    """The ring's net renamed: every text `old` on the ring's conductor becomes `new`."""
    lib, top = open_top(gds, cell)
    region, _ = ring(top)
    con = G.Conductors(top)
    root = con.net_of(region)
    hits = [lab for lab in top.labels if lab.text == old and lab.layer in G.LABEL_LAYER
            and any(con.find(n) == root for n in con.at(G.LABEL_LAYER[lab.layer], tuple(lab.origin)))]
    assert hits, f"no {old} text on the ring"
    for lab in hits:
        lab.text = new
    return save(lib, out)


# ------------------------------------------------------------------------------------------------------- DRC
def nwell_shrunk(gds: Path, out: Path, cell: str, step: float = GRID) -> Path:
    """The nwell's side nearest to the p-diffusions inside it moved in by `step` (nwell enclosure of p-diff)."""
    lib, top = open_top(gds, cell)
    wells = shapes(top, NWELL)
    assert len(wells) == 1, "expected one nwell"
    nx0, ny0, nx1, ny1 = bbox(wells[0])
    pdiff = gdstk.boolean(gdstk.boolean(shapes(top, G.DIFF), shapes(top, G.PSDM), "and"), wells, "and")
    px0, py0, px1, py1 = hole_box(pdiff)
    margins = {"left": px0 - nx0, "right": nx1 - px1, "bottom": py0 - ny0, "top": ny1 - py1}
    side = min(margins, key=margins.get)
    nx0 += step if side == "left" else 0
    nx1 -= step if side == "right" else 0
    ny0 += step if side == "bottom" else 0
    ny1 -= step if side == "top" else 0
    replace(top, NWELL, [gdstk.rectangle((nx0, ny0), (nx1, ny1))])
    return save(lib, out)


def ring_metal_off_grid(gds: Path, out: Path, cell: str, step: float = 0.001) -> Path:
    """The ring's outer metal1 edge on the right pushed out by `step` (1 nm: off the 5 nm grid), where no other
    shape is near."""
    lib, top = open_top(gds, cell)
    region, _ = ring(top)
    X0, Y0, X1, Y1 = bbox(region)
    m1 = [p for p in shapes(top, G.MET1) if abs(bbox(p)[2] - X1) < 1e-6]
    assert m1, "no metal1 on the ring's right edge"
    y0, y1 = bbox(m1[0])[1], bbox(m1[0])[3]
    top.add(gdstk.rectangle((X1 - GRID, y0), (X1 + step, y1), layer=G.MET1[0], datatype=G.MET1[1]))
    return save(lib, out)


def free_beside(top: gdstk.Cell, ld: tuple[int, int], w: float, h: float, space: float,
                avoid: tuple = FEOL_NEIGHBOURS, halo: float = 0.3) -> tuple[tuple, tuple]:
    """A w x h rectangle `space` to the right of, left of, above or below a shape of layer `ld`, with nothing of
    the `avoid` layers (but that shape) within `halo`: the first such spot, scanning the shapes in order."""
    others = {a: shapes(top, a) for a in avoid}
    for p in sorted(shapes(top, ld), key=lambda q: (-bbox(q)[2], bbox(q)[1])):
        x0, y0, x1, y1 = bbox(p)
        xm, ym = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        for (ax, ay), (bx, by) in (((x1 + space, ym - h / 2), (x1 + space + w, ym + h / 2)),
                                   ((x0 - space - w, ym - h / 2), (x0 - space, ym + h / 2)),
                                   ((xm - w / 2, y1 + space), (xm + w / 2, y1 + space + h)),
                                   ((xm - w / 2, y0 - space - h), (xm + w / 2, y0 - space))):
            zone = gdstk.rectangle((ax - halo, ay - halo), (bx + halo, by + halo))
            clash = [q for a, qs in others.items() for q in qs
                     if not (a == ld and bbox(q) == bbox(p)) and gdstk.boolean(zone, q, "and")]
            if not clash:
                return (ax, ay), (bx, by)
    raise AssertionError(f"no free spot beside a {ld} shape")


def poly_beside(gds: Path, out: Path, cell: str, space: float) -> Path:
    """A 0.15 x 0.5 um poly rectangle `space` from an existing poly shape, in a spot clear of other FEOL shapes."""
    lib, top = open_top(gds, cell)
    a, b = free_beside(top, POLY, 0.15, 0.5, space)
    top.add(gdstk.rectangle(a, b, layer=POLY[0], datatype=POLY[1]))
    return save(lib, out)


# ------------------------------------------------------------------------------------------------------- LVS
def gates(top: gdstk.Cell) -> list[tuple[gdstk.Polygon, bool]]:
    """Every gate (poly over diffusion) with its poly's direction (True: the poly runs along y, W along y)."""
    out = []
    polys = G._merge(shapes(top, POLY))
    for g in gdstk.boolean(polys, G._merge(shapes(top, G.DIFF)), "and", precision=G.PRECISION):
        gx0, gy0, gx1, gy1 = bbox(g)
        p = next(q for q in polys if gdstk.boolean(q, g, "and", precision=G.PRECISION))
        px0, py0, px1, py1 = bbox(p)
        out.append((g, (py1 - py0) - (gy1 - gy0) > (px1 - px0) - (gx1 - gx0)))
    return out


def narrow_diffusion(top: gdstk.Cell, w_max: float) -> tuple[gdstk.Polygon, bool]:
    """A rectangular diffusion region whose gates all run along y (or all along x) and have W <= w_max."""
    gs = gates(top)
    for d in G._merge(shapes(top, G.DIFF)):
        x0, y0, x1, y1 = bbox(d)
        mine = [(g, v) for g, v in gs if gdstk.boolean(g, d, "and", precision=G.PRECISION)]
        if not mine or abs(d.area() - (x1 - x0) * (y1 - y0)) > 1e-6 or len({v for _, v in mine}) != 1:
            continue
        vertical = mine[0][1]
        ws = [(bbox(g)[3] - bbox(g)[1]) if vertical else (bbox(g)[2] - bbox(g)[0]) for g, _ in mine]
        if max(ws) <= w_max:
            return d, vertical
    raise AssertionError(f"no rectangular diffusion with every gate W <= {w_max} um")


def w_shrunk(gds: Path, out: Path, cell: str, step: float = GRID, w_max: float = 0.5) -> Path:
    """One diffusion region (every gate on it W <= w_max) made `step` narrower across its gates: each of its
    devices loses `step` of W, which for W <= 0.5 um is past a 1 % tolerance."""
    lib, top = open_top(gds, cell)
    d, vertical = narrow_diffusion(top, w_max)
    x0, y0, x1, y1 = bbox(d)
    strip = gdstk.rectangle((x0, y1 - step), (x1, y1)) if vertical else gdstk.rectangle((x1 - step, y0), (x1, y1))
    replace(top, G.DIFF, gdstk.boolean(shapes(top, G.DIFF), strip, "not", precision=G.PRECISION))
    return save(lib, out)


def l_shrunk(gds: Path, out: Path, cell: str, step: float = GRID) -> Path:
    """One gate made `step` shorter (the poly over the diffusion trimmed on one side): L 0.15 -> 0.145 um."""
    lib, top = open_top(gds, cell)
    g, vertical = gates(top)[0]
    x0, y0, x1, y1 = bbox(g)
    strip = gdstk.rectangle((x1 - step, y0), (x1, y1)) if vertical else gdstk.rectangle((x0, y1 - step), (x1, y1))
    replace(top, POLY, gdstk.boolean(shapes(top, POLY), strip, "not", precision=G.PRECISION))
    return save(lib, out)


def labels_swapped(gds: Path, out: Path, cell: str, a: str, b: str) -> Path:
    """The text records of two pins written in swapped order (Magic's extracted port order follows them)."""
    lib, top = open_top(gds, cell)
    labs = list(top.labels)
    ia = next(i for i, l in enumerate(labs) if l.text == a)
    ib = next(i for i, l in enumerate(labs) if l.text == b)
    labs[ia], labs[ib] = labs[ib], labs[ia]
    top.remove(*top.labels)
    top.add(*labs)
    return save(lib, out)
