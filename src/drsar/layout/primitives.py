"""Layout primitives drawn layer by layer in integer nanometres: a shape collector, a one-finger MOSFET, contacts
and vias, met1 branches and met2 trunks, and the p-tap guard ring.

Every coordinate is an integer number of nanometres on the 5 nm grid; the GDS is written in micrometres.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from . import tech as T


def snap(v: float) -> int:
    """Round to the 5 nm grid (half away from zero so that mirrored halves stay mirrored)."""
    q = abs(v) / T.GRID
    n = int(q + 0.5)
    return (n if v >= 0 else -n) * T.GRID


def um2nm(v: float) -> int:
    return snap(v * 1000.0)


Box = tuple[int, int, int, int]


@dataclass
class Shape:
    layer: tuple[int, int]
    box: Box
    net: str | None


@dataclass
class Builder:
    """Collects rectangles (with the net they carry, where it matters) and pin labels of one cell."""
    shapes: list[Shape] = field(default_factory=list)
    labels: list[tuple[str, Box]] = field(default_factory=list)
    polys: list[tuple[tuple[int, int], list[tuple[int, int]], str | None]] = field(default_factory=list)
    # text that only names a net (label purpose 5 of its layer, no pin): (net, drawing layer, (x, y))
    net_labels: list[tuple[str, tuple[int, int], tuple[int, int]]] = field(default_factory=list)

    def rect(self, layer: tuple[int, int], x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> Box:
        x0, x1 = min(x0, x1), max(x0, x1)
        y0, y1 = min(y0, y1), max(y0, y1)
        for v in (x0, y0, x1, y1):
            if v % T.GRID:
                raise ValueError(f"off-grid vertex {v} nm on layer {layer}")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty rectangle on layer {layer}: {(x0, y0, x1, y1)}")
        box = (x0, y0, x1, y1)
        self.shapes.append(Shape(layer, box, net))
        return box

    def polygon(self, layer: tuple[int, int], pts: list[tuple[int, int]], net: str | None = None) -> None:
        for x, y in pts:
            if x % T.GRID or y % T.GRID:
                raise ValueError(f"off-grid vertex ({x}, {y}) nm on layer {layer}")
        self.polys.append((layer, pts, net))

    def gd(self, layer: tuple[int, int], net: str | None = None) -> list[gdstk.Polygon]:
        """The shapes of a layer (optionally of one net) as gdstk polygons in nm."""
        out = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in self.boxes(layer, net)]
        out += [gdstk.Polygon(p) for ly, p, n in self.polys if ly == layer and (net is None or n == net)]
        return out

    def fill_notches(self, layers=None) -> None:
        """Fill gaps narrower than the spacing rule between shapes of one net (via pads side by side, a pad
        just above another on one wire): the DRC decks judge such notches like spacing between nets."""
        for layer in layers or (T.LI, T.MET1, T.MET2):
            s = SPACING[layer]
            nets = sorted({sh.net for sh in self.shapes if sh.layer == layer and sh.net})
            for n in nets:
                shapes = self.gd(layer, n)
                union = gdstk.boolean(shapes, [], "or")
                closed = closing(union, s)
                for p in gdstk.boolean(closed, union, "not"):
                    self.polygon(layer, [(snap(x), snap(y)) for x, y in p.points], n)

    def pin(self, net: str, box: Box) -> None:
        """A port: a met1 pin shape with its text; the text order is the extracted port order."""
        self.labels.append((net, box))

    def boxes(self, layer: tuple[int, int], net: str | None = None) -> list[Box]:
        return [s.box for s in self.shapes if s.layer == layer and (net is None or s.net == net)]

    def bbox(self, layers=None) -> Box:
        bs = [s.box for s in self.shapes if layers is None or s.layer in layers]
        return (min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs))

    # ------------------------------------------------------------------ output
    def cell(self, name: str) -> gdstk.Cell:
        cell = gdstk.Cell(name)
        npc = [s.box for s in self.shapes if s.layer == T.NPC]
        order = [T.NWELL, T.DIFF, T.TAP, T.PSDM, T.NSDM, T.POLY, T.LICON, T.LI, T.MCON, T.MET1, T.VIA, T.MET2]
        for layer in order:
            boxes = sorted({s.box for s in self.shapes if s.layer == layer})
            for b in boxes:
                cell.add(gdstk.rectangle((b[0] / 1000, b[1] / 1000), (b[2] / 1000, b[3] / 1000),
                                         layer=layer[0], datatype=layer[1]))
        for layer, pts, _ in sorted(self.polys, key=lambda t: (t[0], t[1])):
            cell.add(gdstk.Polygon([(x / 1000, y / 1000) for x, y in pts], layer=layer[0], datatype=layer[1]))
        for poly in merged_npc(npc, [s.box for s in self.shapes if s.layer == T.DIFF]):
            cell.add(gdstk.Polygon([(x / 1000, y / 1000) for x, y in poly], layer=T.NPC[0], datatype=T.NPC[1]))
        for net, b in self.labels:
            cell.add(gdstk.rectangle((b[0] / 1000, b[1] / 1000), (b[2] / 1000, b[3] / 1000),
                                     layer=T.MET1_PIN[0], datatype=T.MET1_PIN[1]))
        for net, b in self.labels:
            cell.add(gdstk.Label(net, ((b[0] + b[2]) / 2000, (b[1] + b[3]) / 2000),
                                 layer=T.MET1_PIN[0], texttype=T.MET1_PIN[1]))
        for net, layer, (x, y) in self.net_labels:
            cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=layer[0], texttype=T.LABEL_PURPOSE))
        return cell


def closing(polys, s: int):
    """Grow by just under half the spacing, then shrink back (square corners): fills gaps narrower than s."""
    half = s / 2 - 1
    grown = gdstk.offset(polys, half, join="miter", use_union=True)
    return gdstk.offset(grown, -half, join="miter")


def merged_npc(boxes: list[Box], avoid: list[Box] = ()) -> list[list[tuple[int, int]]]:
    """Nitride poly cut shapes closer than the npc spacing (along both axes, so diagonal neighbours too) form
    one group; a group becomes its bounding box where that box stays off the diffusion (`avoid`), otherwise
    its shapes are merged by a closing of half the spacing."""
    if not boxes:
        return []
    boxes = sorted(set(boxes))
    parent = list(range(len(boxes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(boxes):
        for j in range(i + 1, len(boxes)):
            c = boxes[j]
            gx = max(c[0] - a[2], a[0] - c[2])
            gy = max(c[1] - a[3], a[1] - c[3])
            if gx < T.NPC_S and gy < T.NPC_S:
                parent[find(i)] = find(j)
    groups: dict[int, list[Box]] = {}
    for i, bx in enumerate(boxes):
        groups.setdefault(find(i), []).append(bx)
    half = T.NPC_S // 2 + T.GRID  # 140
    out = []
    for grp in groups.values():
        x0, y0 = min(g[0] for g in grp), min(g[1] for g in grp)
        x1, y1 = max(g[2] for g in grp), max(g[3] for g in grp)
        if len(grp) == 1 or not any(a[0] < x1 and a[2] > x0 and a[1] < y1 and a[3] > y0 for a in avoid):
            out.append([(x0, y0), (x1, y0), (x1, y1), (x0, y1)])
            continue
        polys = [gdstk.rectangle((g[0], g[1]), (g[2], g[3])) for g in grp]
        grown = gdstk.offset(polys, half, join="miter", use_union=True)
        for p in gdstk.offset(grown, -half, join="miter"):
            out.append([(snap(x), snap(y)) for x, y in p.points])
    out.sort()
    return out


# ---------------------------------------------------------------------- contacts and routing
def mcon_pad(b: Builder, x: int, y: int, net: str, li: bool = False) -> Box:
    """An mcon at (x, y) with its met1 pad (0.03 / 0.06 enclosure, long axis vertical); li1 if asked."""
    h = T.MCON_W // 2
    b.rect(T.MCON, x - h, y - h, x + h, y + h, net)
    if li:
        b.rect(T.LI, x - h, y - h - T.LI_ENC_LICON_1D, x + h, y + h + T.LI_ENC_LICON_1D, net)
    return b.rect(T.MET1, x - h - T.M1_ENC_MCON, y - h - T.M1_ENC_MCON_1D,
                  x + h + T.M1_ENC_MCON, y + h + T.M1_ENC_MCON_1D, net)


def via1(b: Builder, x: int, y: int, net: str, vertical: bool = False) -> None:
    """A via1 with met1 and met2 pads 0.32 x 0.26 (0.085 enclosure along x, 0.055 along y); vertical turns the
    met1 pad to 0.26 x 0.32 (to land on a vertical met1 wire 0.26 to 0.29 wide)."""
    h = T.VIA_W // 2
    b.rect(T.VIA, x - h, y - h, x + h, y + h, net)
    ex, ey = h + T.M1_ENC_VIA_1D, h + T.M1_ENC_VIA
    if vertical:
        ex, ey = ey, ex
    b.rect(T.MET1, x - ex, y - ey, x + ex, y + ey, net)
    ex, ey = h + T.M2_ENC_VIA_1D, h + T.M2_ENC_VIA
    b.rect(T.MET2, x - ex, y - ey, x + ex, y + ey, net)


BRANCH_W = 140
TRUNK_W = 140


def branch(b: Builder, x: int, y0: int, y1: int, net: str, w: int = BRANCH_W) -> None:
    """A vertical met1 wire centred on x."""
    if y0 == y1:
        return
    b.rect(T.MET1, x - w // 2, y0, x + w // 2, y1, net)


def trunk(b: Builder, y: int, x0: int, x1: int, net: str, w: int = TRUNK_W) -> None:
    """A horizontal met2 wire centred on y, reaching over the via pads at its ends."""
    ex = T.VIA_W // 2 + T.M2_ENC_VIA_1D
    b.rect(T.MET2, min(x0, x1) - ex, y - w // 2, max(x0, x1) + ex, y + w // 2, net)


def hwire(b: Builder, layer, y: int, x0: int, x1: int, w: int, net: str) -> None:
    b.rect(layer, min(x0, x1), y - w // 2, max(x0, x1), y + w // 2, net)


# ---------------------------------------------------------------------- MOSFET
@dataclass
class Xform:
    """local -> global: mirror x, mirror y, rotate +90 degrees, then translate."""
    ox: int
    oy: int
    mx: bool = False
    my: bool = False
    rot: bool = False

    def pt(self, x: int, y: int) -> tuple[int, int]:
        if self.mx:
            x = -x
        if self.my:
            y = -y
        if self.rot:
            x, y = -y, x
        return self.ox + x, self.oy + y

    def box(self, x0: int, y0: int, x1: int, y1: int) -> Box:
        a = self.pt(x0, y0)
        c = self.pt(x1, y1)
        return (min(a[0], c[0]), min(a[1], c[1]), max(a[0], c[0]), max(a[1], c[1]))


@dataclass
class Terminal:
    net: str
    x: int                  # global x of the contact column (vertical devices)
    ys: list[int]           # global y of the contact centres
    li: Box                 # the li1 column over the contacts


@dataclass
class Mosfet:
    name: str
    kind: str
    w: int
    l: int
    diff: Box
    s: Terminal
    d: Terminal
    g: list[tuple[int, int]]  # global centres of the gate contacts (poly pads)
    g_net: str
    xf: Xform


def contact_ys(w: int) -> list[int]:
    """Contact centres along a source/drain column of width w (local y), centred, pitch licon+space."""
    pitch = T.LICON_W + T.LICON_S
    n = max(1, (w - 2 * T.DIFF_ENC_LICON - T.LICON_W) // pitch + 1)
    span = n * T.LICON_W + (n - 1) * T.LICON_S
    y0 = snap((w - span) / 2)
    return [y0 + T.LICON_W // 2 + i * pitch for i in range(n)]


def pad_gap(kind: str) -> int:
    """Distance from the diffusion edge to the poly contact: licon.14 / licon.9, and li1 spacing to the
    source/drain li1 column (whose end sits up to 0.04 um past the diffusion)."""
    base = T.PC_NDIFF_S if kind == "n" else T.PC_PDIFF_S
    return max(base, T.LI_S + T.DIFF_ENC_LICON)  # 210 / 235


def mosfet(b: Builder, name: str, kind: str, w: int, l: int, s: str, g: str, d: str, xf: Xform,
           pad_x: int | None = None, pads: str = "top", pad_extra: int = 0) -> Mosfet:
    """One finger drawn in its local frame (diffusion x in [0, 2*SD_EXT + l], y in [0, w]; source column left,
    drain right; gate contact above the diffusion at local x pad_x, by default over the gate) and placed by xf.

    pads: "top" (one gate contact above), "both" (above and below). pad_extra moves the top contact further out.
    """
    sd = T.SD_EXT
    xs = sd - T.LICON_GATE_S - T.LICON_W // 2            # 150
    xd = sd + l + T.LICON_GATE_S + T.LICON_W // 2        # 580 for l = 150
    gx0, gx1 = sd, sd + l
    if pad_x is None:
        pad_x = sd + l // 2
    def R(layer, x0, y0, x1, y1, net=None):
        return b.rect(layer, *xf.box(x0, y0, x1, y1), net)

    diff = R(T.DIFF, 0, 0, 2 * sd + l, w)
    ys = contact_ys(w)
    h = T.LICON_W // 2
    li = {}
    for col, net, key in ((xs, s, "s"), (xd, d, "d")):
        for y in ys:
            R(T.LICON, col - h, y - h, col + h, y + h, net)
        lo = ys[0] - h - T.LI_ENC_LICON_1D
        hi = ys[-1] + h + T.LI_ENC_LICON_1D
        if (hi - lo) * T.LICON_W < T.LI_AREA + 2000:   # keep clear of the li1 minimum area
            lo -= 10
            hi += 10
        li[key] = R(T.LI, col - h, lo, col + h, hi, net)

    gap = pad_gap(kind)
    centres = []

    def pad(top: bool, extra: int):
        # licon of the poly contact, local y of its lower edge (top side) measured from the diffusion edge
        yl = w + gap + extra if top else -(gap + extra) - T.LICON_W
        cx, cy = pad_x, yl + h
        R(T.LICON, cx - h, yl, cx + h, yl + T.LICON_W, g)
        # poly pad: 0.05 beyond the licon along x, 0.08 along y
        px0, px1 = cx - h - T.POLY_ENC_LICON, cx + h + T.POLY_ENC_LICON
        py0, py1 = yl - T.POLY_ENC_LICON_1D, yl + T.LICON_W + T.POLY_ENC_LICON_1D
        R(T.POLY, min(px0, gx0), py0, max(px1, gx1), py1, g)
        # gate stripe up (down) to the pad
        if top:
            R(T.POLY, gx0, 0, gx1, py1, g)
        else:
            R(T.POLY, gx0, py0, gx1, w, g)
        # li1 over the poly contact: 0.08 beyond along x; one grid step taller for the li1 area rule
        R(T.LI, cx - h - T.LI_ENC_LICON_1D, yl - (0 if top else 10), cx + h + T.LI_ENC_LICON_1D,
          yl + T.LICON_W + (10 if top else 0), g)
        R(T.NPC, cx - h - T.NPC_ENC_PC, yl - T.NPC_ENC_PC, cx + h + T.NPC_ENC_PC, yl + T.LICON_W + T.NPC_ENC_PC)
        centres.append(xf.pt(cx, cy))

    pad(True, pad_extra)
    if pads == "both":
        pad(False, 0)
    else:
        R(T.POLY, gx0, -T.POLY_ENDCAP, gx1, w, g)

    def term(col, net, key):
        gx, _ = xf.pt(col, 0)
        return Terminal(net, gx, sorted(xf.pt(col, y)[1] for y in ys), li[key])

    return Mosfet(name, kind, w, l, diff, term(xs, s, "s"), term(xd, d, "d"), centres, g, xf)


# ---------------------------------------------------------------------- guard ring
def tap_ring(b: Builder, inner: Box, width: int, net: str, kind: str = "p", pitch: int = 500,
             met1: bool = True) -> Box:
    """A closed tap ring (tap + implant + licon + li1 [+ mcon + met1]) of the given width around `inner`.
    Returns the outer box."""
    x0, y0, x1, y1 = inner
    X0, Y0, X1, Y1 = x0 - width, y0 - width, x1 + width, y1 + width
    imp = T.PSDM if kind == "p" else T.NSDM
    sides = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        b.rect(T.TAP, sx0, sy0, sx1, sy1, net)
        b.rect(T.LI, sx0, sy0, sx1, sy1, net)
        if met1:
            b.rect(T.MET1, sx0, sy0, sx1, sy1, net)
    e = T.IMP_ENC
    for sx0, sy0, sx1, sy1 in [(X0 - e, Y0 - e, X1 + e, y0 + e), (X0 - e, y1 - e, X1 + e, Y1 + e),
                               (X0 - e, y0 - e, x0 + e, y1 + e), (x1 - e, y0 - e, X1 + e, y1 + e)]:
        b.rect(imp, sx0, sy0, sx1, sy1)
    h = T.LICON_W // 2

    def cuts(layer, size_h, p):
        # along the bottom and top sides (full length), then the left and right sides between them
        cx_lo, cx_hi = x0 + 100 + size_h, x1 - 100 - size_h
        n = max(1, (cx_hi - cx_lo) // p)
        step = snap((cx_hi - cx_lo) / n)
        xs = [cx_lo + i * step for i in range(n)] + [cx_hi]
        for yc in (Y0 + width // 2, Y1 - width // 2):
            for x in xs:
                b.rect(layer, x - size_h, yc - size_h, x + size_h, yc + size_h, net)
        cy_lo, cy_hi = y0 + 100 + size_h, y1 - 100 - size_h
        if cy_hi >= cy_lo:
            n = max(1, (cy_hi - cy_lo) // p)
            step = snap((cy_hi - cy_lo) / n) if n else 0
            ys = [cy_lo + i * step for i in range(n)] + [cy_hi]
            for xc in (X0 + width // 2, X1 - width // 2):
                for y in ys:
                    b.rect(layer, xc - size_h, y - size_h, xc + size_h, y + size_h, net)

    cuts(T.LICON, h, pitch)
    if met1:
        cuts(T.MCON, T.MCON_W // 2, pitch)
    return (X0, Y0, X1, Y1)


# ---------------------------------------------------------------------- own spacing check (fast feedback)
SPACING = {T.LI: T.LI_S, T.MET1: T.M1_S, T.MET2: T.M2_S, T.POLY: T.POLY_S}


def spacing_violations(b: Builder, layers=(T.LI, T.MET1, T.MET2)) -> list[str]:
    """Gaps narrower than the spacing rule on a layer (any shapes, notches too) and shapes of different nets
    closer than it (square corners: conservative)."""
    out = []
    for layer in layers:
        s = SPACING[layer]
        union = gdstk.boolean(b.gd(layer), [], "or")
        for p in gdstk.boolean(closing(union, s), union, "not"):
            (xa, ya), (xb, yb) = p.bounding_box()
            if p.area() > 1:
                out.append(f"{T.LAYER_NAMES[layer]}: gap near ({xa/1000:.3f}, {ya/1000:.3f})-({xb/1000:.3f}, "
                           f"{yb/1000:.3f})")
        nets = sorted({sh.net for sh in b.shapes if sh.layer == layer and sh.net})
        grown = {}
        for n in nets:
            grown[n] = gdstk.offset(b.gd(layer, n), s / 2 - 0.5, join="miter", use_union=True)
        for i, a in enumerate(nets):
            for c in nets[i + 1:]:
                hit = gdstk.boolean(grown[a], grown[c], "and")
                for p in hit:
                    (xa, ya), (xb, yb) = p.bounding_box()
                    out.append(f"{T.LAYER_NAMES[layer]}: {a} / {c} near ({xa/1000:.3f}, {ya/1000:.3f})"
                               f"-({xb/1000:.3f}, {yb/1000:.3f})")
    return out
