"""drsar guardring <cell>: the layout check of the cell's p-tap guard ring, read from the GDS with gdstk.

A ring is a connected region of tap (65/44) under psdm (94/20) with a hole. The check passes only when one ring
  (a) is closed around every device diffusion of the cell: each merged diffusion region (65/20; devices that share
      a diffusion are one region) lies whole inside the ring's holes;
  (b) is contacted along each of its four sides: licon cuts (66/44) with their centre on the ring and under li1,
      and, when the ring carries metal1 (metal1 of the ring's own conductor covers at least RING_MET1_COVER of the
      ring's area), mcon cuts (67/44) with their centre on the ring, its li1 and that metal1. Each side needs at
      least one cut of each kind, and no stretch of the side longer than MAX_PITCH without a cut centre (the ends
      of a side count: from the holes' edge to the first cut);
  (c) is tied to VSS: the ring's conductor, traced from its tap through licon, li1, mcon, metal1, via, metal2, via2
      and metal3 by shape overlap (a cut joins the shapes its centre lies in), carries a label of net VSS and no
      label of another net. Diffusion and poly are not traced (a channel would join a transistor's source and
      drain), so the trace never leaves the ring's net through a device.
The sides are the parts of the ring below, above, left and right of the bounding box of its holes; a side's
stretch is the holes' extent along it (the corner squares belong to the bottom and top sides). The top cell is
flattened (every sub-cell's shapes count). A missing GDS or top cell, or a GDS that changes while it is read, is an
error. The extracted netlist's side of (c) (every nfet body on VSS) is checked by drsar.flow.pex."""
from __future__ import annotations

from pathlib import Path

import gdstk

from .. import tools
from ..errors import DrsarError
from ..paths import rel
from . import magic

# the kit's GDS layers, from the one table the layout generator draws with
from ..layout.tech import DIFF, LI, LICON, MCON, MET1, MET2, MET3, PSDM, TAP, VIA, VIA2  # noqa: E402
CONDUCTORS = (TAP, LI, MET1, MET2, MET3)
CUTS = ((LICON, TAP, LI), (MCON, LI, MET1), (VIA, MET1, MET2), (VIA2, MET2, MET3))
LABEL_LAYER = {67: LI, 68: MET1, 69: MET2, 70: MET3}   # GDS layer of a text (any purpose) -> the shapes it names
RING_NET = "VSS"
MAX_PITCH = 1.0        # um: the longest stretch of a ring side without a cut centre (licon, and mcon with metal1)
RING_MET1_COVER = 0.5  # the ring "carries metal1" when the ring's own metal1 covers this share of its area
PRECISION = 1e-3       # um (1 nm): the boolean grid, finer than the 5 nm manufacturing grid
FRAME = 1.0            # um added around a tap region to find its outside
SIDES = ("bottom", "top", "left", "right")


def _layer(cell: gdstk.Cell, ld: tuple[int, int]) -> list[gdstk.Polygon]:
    return cell.get_polygons(apply_repetitions=True, include_paths=True, depth=None, layer=ld[0], datatype=ld[1])


def _merge(polys: list[gdstk.Polygon]) -> list[gdstk.Polygon]:
    return gdstk.boolean(polys, [], "or", precision=PRECISION) if polys else []


def _area(polys: list[gdstk.Polygon]) -> float:
    return sum(p.area() for p in polys)


def _centre(p: gdstk.Polygon) -> tuple[float, float]:
    (x0, y0), (x1, y1) = p.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


def _inside(pt: tuple[float, float], p: gdstk.Polygon) -> bool:
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0 <= pt[0] <= x1 and y0 <= pt[1] <= y1 and p.contain(pt)


def holes(region: gdstk.Polygon) -> list[gdstk.Polygon]:
    """The holes of one merged region: the parts of a frame around it, minus the region, that are not
    connected to the frame's outside."""
    (x0, y0), (x1, y1) = region.bounding_box()
    frame = gdstk.rectangle((x0 - FRAME, y0 - FRAME), (x1 + FRAME, y1 + FRAME))
    parts = gdstk.boolean(frame, region, "not", precision=PRECISION)
    corner = (x0 - FRAME / 2, y0 - FRAME / 2)
    return [p for p in parts if not p.contain(corner)]


def top_cell(gds: Path, cell: str) -> gdstk.Cell:
    if not Path(gds).is_file():
        raise DrsarError(f"GDS not found: {gds} (run `drsar gds <cell>` first)")
    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as exc:  # gdstk raises plain errors on a damaged file
        raise DrsarError(f"GDS {gds} cannot be read: {exc}") from exc
    for c in lib.cells:
        if c.name == cell:
            return c
    raise DrsarError(f"top cell '{cell}' is not in {gds}")


# ------------------------------------------------------------------------------------------- connectivity
class Conductors:
    """The cell's conductor shapes (merged per layer) joined through the cuts: union-find over (layer, index)."""

    def __init__(self, top: gdstk.Cell):
        self.polys = {ld: _merge(_layer(top, ld)) for ld in CONDUCTORS}
        self.parent: dict[tuple, tuple] = {}
        self.cuts = {ld: _layer(top, ld) for ld, _, _ in CUTS}
        for cut, lo, hi in CUTS:
            for c in self.cuts[cut]:
                pt = _centre(c)
                joined = self.at(lo, pt) + self.at(hi, pt)
                for a, b in zip(joined, joined[1:]):
                    self._union(a, b)
        self.labels: dict[tuple, set[str]] = {}
        for lab in top.get_labels(apply_repetitions=True, depth=None):
            ld = LABEL_LAYER.get(lab.layer)
            if ld is None:
                continue
            for node in self.at(ld, tuple(lab.origin)):
                self.labels.setdefault(self.find(node), set()).add(lab.text)

    def at(self, ld: tuple[int, int], pt: tuple[float, float]) -> list[tuple]:
        return [(ld, i) for i, p in enumerate(self.polys[ld]) if _inside(pt, p)]

    def find(self, node: tuple) -> tuple:
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def _union(self, a: tuple, b: tuple) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[ra] = rb

    def net_of(self, region: gdstk.Polygon) -> tuple | None:
        """The root of the tap shape that holds a ring region."""
        for i, p in enumerate(self.polys[TAP]):
            if gdstk.boolean(region, p, "and", precision=PRECISION):
                return self.find((TAP, i))
        return None

    def shapes(self, root: tuple | None, ld: tuple[int, int]) -> list[gdstk.Polygon]:
        return [p for i, p in enumerate(self.polys[ld]) if root is not None and self.find((ld, i)) == root]


# ----------------------------------------------------------------------------------------------- contacts
def side_boxes(region: gdstk.Polygon, hs: list[gdstk.Polygon]) -> dict[str, tuple]:
    """Per side: (box of the side, axis along it, stretch along it)."""
    (X0, Y0), (X1, Y1) = region.bounding_box()
    hx0 = min(h.bounding_box()[0][0] for h in hs)
    hy0 = min(h.bounding_box()[0][1] for h in hs)
    hx1 = max(h.bounding_box()[1][0] for h in hs)
    hy1 = max(h.bounding_box()[1][1] for h in hs)
    return {"bottom": ((X0, Y0, X1, hy0), 0, (hx0, hx1)), "top": ((X0, hy1, X1, Y1), 0, (hx0, hx1)),
            "left": ((X0, hy0, hx0, hy1), 1, (hy0, hy1)), "right": ((hx1, hy0, X1, hy1), 1, (hy0, hy1))}


def max_gap(positions: list[float], lo: float, hi: float) -> float:
    """The longest stretch of [lo, hi] without a position (the ends count); the whole stretch when empty."""
    pts = sorted(min(max(p, lo), hi) for p in positions)
    edges = [lo] + pts + [hi]
    return max(b - a for a, b in zip(edges, edges[1:]))


def side_contacts(centres: list[tuple[float, float]], sides: dict[str, tuple]) -> dict[str, dict]:
    out = {}
    for name, ((x0, y0, x1, y1), axis, (lo, hi)) in sides.items():
        pos = [c[axis] for c in centres if x0 <= c[0] <= x1 and y0 <= c[1] <= y1]
        out[name] = {"cuts": len(pos), "max_gap_um": round(max_gap(pos, lo, hi), 4)}
    return out


def contacts(con: Conductors, region: gdstk.Polygon, hs: list[gdstk.Polygon], root: tuple | None) -> dict:
    """The ring's licon (and, with metal1, mcon) cuts per side, against MAX_PITCH."""
    li = con.shapes(root, LI)
    m1 = con.shapes(root, MET1)
    cover = _area(gdstk.boolean(region, m1, "and", precision=PRECISION)) / region.area() if m1 else 0.0
    has_m1 = cover >= RING_MET1_COVER
    sides = side_boxes(region, hs)

    def centres(cut, *layers):
        pts = [_centre(c) for c in con.cuts[cut]]
        return [p for p in pts if _inside(p, region) and all(any(_inside(p, q) for q in ls) for ls in layers)]
    kinds = {"licon": centres(LICON, li)}
    if has_m1:
        kinds["mcon"] = centres(MCON, li, m1)
    per = {k: side_contacts(v, sides) for k, v in kinds.items()}
    bad = [f"{side} side: {n} {k} cut(s), longest stretch without one {per[k][side]['max_gap_um']:.3f} um"
           for k in per for side in SIDES
           for n in [per[k][side]["cuts"]] if n == 0 or per[k][side]["max_gap_um"] > MAX_PITCH + PRECISION / 2]
    return {"has_met1": has_m1, "met1_cover": round(cover, 4), "sides": per, "ok": not bad, "problems": bad}


# ---------------------------------------------------------------------------------------------------- check
def ring_record(con: Conductors, region: gdstk.Polygon, hs: list[gdstk.Polygon],
                devices: list[gdstk.Polygon]) -> dict:
    inside = [d for d in devices if _area(gdstk.boolean(d, hs, "not", precision=PRECISION)) <= PRECISION ** 2]
    root = con.net_of(region)
    labels = sorted(con.labels.get(root, set())) if root is not None else []
    cont = contacts(con, region, hs, root)
    (x0, y0), (x1, y1) = region.bounding_box()
    return {"bbox_um": [round(v, 4) for v in (x0, y0, x1, y1)], "holes": len(hs), "encloses": len(inside),
            "labels": labels, "on_vss": labels == [RING_NET], "contacts": cont}


def describe(i: int, r: dict, devices: int) -> str:
    x0, y0, x1, y1 = r["bbox_um"]
    text = (f"ring {i} ({x0:.3f},{y0:.3f})-({x1:.3f},{y1:.3f}) um, {r['holes']} hole(s): encloses "
            f"{r['encloses']} of {devices} device diffusions; labels of its net: {', '.join(r['labels']) or 'none'}")
    if r["contacts"]["problems"]:
        text += "; contacts: " + "; ".join(r["contacts"]["problems"])
    return text


def check(gds: Path, cell: str) -> dict:
    before = tools.sha256_file(gds, "GDS") if Path(gds).is_file() else None
    top = top_cell(gds, cell)
    if tools.sha256_file(gds, "GDS") != before:
        raise DrsarError(f"GDS {gds} changed while it was read: run the check again")
    top.flatten()
    ptap = gdstk.boolean(_layer(top, TAP), _layer(top, PSDM), "and", precision=PRECISION)
    devices = _merge(_layer(top, DIFF))
    con = Conductors(top)
    rings = [ring_record(con, region, h, devices) for region in ptap if (h := holes(region))]
    for r in rings:
        r["pass"] = bool(devices) and r["encloses"] == len(devices) and r["contacts"]["ok"] and r["on_vss"]
    best = max(rings, key=lambda r: (r["pass"], r["encloses"]), default=None)
    if not devices:
        detail = "no device diffusion (65/20) in the cell"
    elif not rings:
        detail = (f"no closed p-tap ring (tap 65/44 under psdm 94/20) among {len(ptap)} p-tap region(s); "
                  f"{len(devices)} device diffusions unguarded")
    else:
        detail = "; ".join(describe(i, r, len(devices)) for i, r in enumerate(rings, 1))
        if best["encloses"] < len(devices):
            detail += "; not inside any ring: " + outside(devices, ptap)
    return {"cell": cell, "gds": rel(Path(gds)), "gds_sha256": before, "rings": len(rings),
            "devices": len(devices), "enclosed": best["encloses"] if best else 0,
            "net": RING_NET, "max_pitch_um": MAX_PITCH, "ring": best, "pass": bool(best and best["pass"]),
            "detail": detail}


def outside(devices: list[gdstk.Polygon], ptap: list[gdstk.Polygon]) -> str:
    allholes = [p for region in ptap for p in holes(region)]
    out = []
    for d in devices:
        if _area(gdstk.boolean(d, allholes, "not", precision=PRECISION)) > PRECISION ** 2:
            (x0, y0), (x1, y1) = d.bounding_box()
            out.append(f"({x0:.3f},{y0:.3f})-({x1:.3f},{y1:.3f})")
    return ", ".join(out[:10]) + (" ..." if len(out) > 10 else "")


def summary(res: dict) -> str:
    r = res["ring"]
    extra = ""
    if r:
        extra = (f", contacts {'ok' if r['contacts']['ok'] else 'MISSING'}, "
                 f"net {'VSS' if r['on_vss'] else ' '.join(r['labels']) or 'unlabelled'}")
    return (f"{res['rings']} ring(s), {res['enclosed']} of {res['devices']} device diffusions enclosed{extra} "
            f"-> {'PASS' if res['pass'] else 'FAIL'}")


def main(spec: dict, cell: str) -> int:
    rundir = magic.step_dir(cell, "guardring")
    out = rundir / "guardring.json"
    magic.fresh(out)
    res = check(magic.default_gds(cell), cell)
    tools.write_json(out, res)
    print(f"guardring {cell}: {summary(res)} ({rel(out)})")
    return 0 if res["pass"] else 1
