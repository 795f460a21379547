"""The StrongARM comparator layout (comparators 1-4 share it). It draws the devices of a cell module's DEVICES,
which the cell builds from the one topology table drsar.cells.strongarm.TOPOLOGY; every net name drawn here is
read from those device records. The cell may tune the plan through an optional LAYOUT dict: "track_pitch",
"gap_low", "gap_high", "cross_stub_x", "cross_x", "clk_riser_x", "clk_contact_x", "in_pad_x", "vdd_pin_x".

Floorplan, bottom to top (x in um for L = 0.15); the core is mirrored about x = 0 (left half: the xp side M1 M3 M5
M7 M9 M11 M12, right half their mirrors M2 M4 M6 M8 M10 M13 M14; the equalizer M21 sits on the axis). Contact
columns are 0.43 um apart inside a diffusion strip, 0.57 um apart across a diffusion break.

  ring    p-tap guard ring (VSS: tap, psdm, licon, li1, mcon, met1), one closed ring around everything
  MT      gate horizontal on the axis, CLK contacts at both ends; source row to the ring in li1, drain row (tail)
          up to the pair's shared source column in li1
  row N   one diffusion M1 | M2 sharing the tail column on the axis, input gate contacts below it; each half
          M3 (source dp at -1.215 tied to M1's drain at -0.43 by a li1 link, drain xp at -1.645) and M11 (-2.215
          VSS, -2.645 OUTP)
  gap     the cross-coupling. M3's gate line rises to a jog into M5's gate (one poly line, net xn), with a stub
          toward the axis contacted at -1.165 (and mirrored: M4/M6, net xp). Two li1 tracks: each latch node runs
          on the low track over its own half (output-inverter gate junction, drain strap) to the axis and on the
          high track over the other half to that half's stub, so xp and xn are mirror images of each other but
          for the crossing on the axis: xp turns up in li1, xn crosses over it in a short met1 Z (two mcons).
          A hood over the crossing: xn's met1 wall at -0.71 (an mcon on its high track) with a roof over the left
          half of the crossing, xp's mirror image on the right; the crossing couples to the hood (xp, xn)
          instead of CLK or dp/dn. dp and dn climb in met2 at -+0.785 from the row-N link to their reset
          device's drain in row P (a via stack at each end); CLK climbs in met1 at -+1.125 from MT's gate
          contacts to the CLK contacts above row P
  row P   each half one diffusion dp | M9 | VDD | M7 | xp | M5 | VDD from -0.785 outward (xp's drains of rows N
          and P are one li1 strap at -1.645), then M12 (OUTP over M11's drain, one li1 strap at -2.645); on the
          axis the equalizer M21 (xn at -0.215, xp at +0.215): its xp column reaches xp's high track in li1, its
          xn column the Z's upper mcon in met1, and each column rises through its own roof in met1 (mirror images
          above the roofs)
  bar     one poly bar just above row P joins the CLK gates M7 M9 M21 M10 M8; it is contacted at -+0.5 and
          the CLK risers end there in met1
  strip   n-tap (VDD, li1) across the well; the VDD sources of row P and row P2 reach it in li1
  row P2  the NOR2's pull-ups VDD | M17 (OUTP) | rm | M18 (OUTN) | rb on one diffusion around the axis, and
          the READY inverter's M20; OUTN's gate contact sits under row P2
  gap2    OUTP's gate contact, rb in li1 from M18's drain to the pull-down drain and to the M19/M20 gate stub,
          the READY strap and pin
  row N3  the NOR2's pull-downs VSS | M15 (OUTP) | rb | M16 (OUTN) | VSS on one diffusion (sharing the
          pull-ups' gate lines), and M19; VSS sources up to the ring

OUTP rises in met1 from M12's drain to its gate contact in gap2, OUTN from M14's drain to its contact under
row P2: the two wires are mirror images up to the gate lines. Internal nets carry text labels (label purpose, no
pin) so extraction reports them by name.

Offset trim (not built yet): its devices load dp and dn. They go beyond the output inverters, at the outer ends of
rows N and P (the ring moves out), and reach dp and dn in met2 from the dp/dn risers (met2 carries nothing else).
"""
from __future__ import annotations

from ..cells import strongarm as topo
from ..errors import DrsarError
from . import primitives as P
from . import tech as T
from .primitives import Builder, Mosfet, Terminal, Xform, contact_ys, snap, um2nm

H = T.LICON_W // 2                   # 85
E = T.SD_EXT - T.LICON_GATE_S - H     # 150: contact column to diffusion edge
LI_PAD = T.LI_ENC_LICON_1D + 5        # 85: li1 beyond a poly contact along its long axis
PC_N = T.PC_NDIFF_S                   # 190: poly contact to n diffusion
PC_P = T.PC_PDIFF_S                   # 235: poly contact to p diffusion (and to the n-tap strip)
POLY_PAD_X = H + T.POLY_ENC_LICON     # 135: half width of a poly contact pad
POLY_PAD_Y = H + T.POLY_ENC_LICON_1D  # 165: half height
TRACK = T.LI_W + T.LI_S               # 340: li1 track pitch
MCON_PAD_H = H + T.M1_ENC_MCON_1D     # 145: half height of an mcon's met1 pad
MCON_PAD_W = H + T.M1_ENC_MCON        # 115: half width of an mcon's met1 pad

# devices that share one diffusion need one width
SAME_W = (("M1", "M2"), ("M5", "M7", "M9"), ("M6", "M8", "M10"), ("M17", "M18"), ("M15", "M16"))
# labels naming the internal nets (text only, no pin): the topology's internal nets
INTERNAL = topo.INTERNAL


def li_span(w: int) -> tuple[int, int]:
    """The li1 column over a source/drain of a finger w wide, as device() draws it: (bottom, top) relative to the
    diffusion's bottom edge (the bottom may lie below it, the top above w)."""
    ys = contact_ys(w)
    lo, hi = ys[0] - H - T.LI_ENC_LICON_1D, ys[-1] + H + T.LI_ENC_LICON_1D
    if (hi - lo) * T.LI_W < T.LI_AREA + 2000:
        lo, hi = lo - 10, hi + 10
    return lo, hi


class StrongArm:
    def __init__(self, module):
        self.mod = module
        self.dev = {m.name: m for m in module.DEVICES}
        self.check(module)
        self.l = um2nm(module.DEVICES[0].l)
        self.c = self.l + 2 * (T.LICON_GATE_S + H)    # 430: column pitch inside a strip
        self.step = 2 * E + T.DIFF_S                    # 570: column step between separate strips
        self.layout = dict(getattr(module, "LAYOUT", {}))
        self.b = Builder()
        self.mos: dict[str, Mosfet] = {}
        self.net_labels: list[tuple[str, tuple[int, int], tuple[int, int]]] = []
        d = self.dev
        self.n = {"xp": d["M3"].d, "xn": d["M4"].d, "dp": d["M1"].d, "dn": d["M2"].d, "tail": d["MT"].d,
                  "clk": d["MT"].g, "vss": d["MT"].s, "vdd": d["M5"].s, "rb": d["M15"].d, "rm": d["M17"].d,
                  "outp": d["M11"].d, "outn": d["M13"].d, "ready": d["M19"].d}

    def check(self, module) -> None:
        """The cell must list exactly the rows of the StrongARM topology table (drsar.cells.strongarm), with
        their nets, one gate length, one width per shared diffusion and no finger narrower than the plan."""
        want = {r.name: (r.kind, r.d, r.g, r.s, "VSS" if r.kind == "n" else "VDD") for r in topo.TOPOLOGY}
        if set(self.dev) != set(want):
            raise DrsarError(f"{module.NAME}: the StrongARM layout draws devices {sorted(want)}, "
                             f"the cell lists {sorted(self.dev)}")
        for name, (kind, d, g, s, bulk) in want.items():
            m = self.dev[name]
            if (m.kind, m.d, m.g, m.s, m.b) != (kind, d, g, s, bulk):
                raise DrsarError(f"{module.NAME}: {name} is {m.kind} d={m.d} g={m.g} s={m.s} b={m.b}; the "
                                 f"StrongARM topology has {kind} d={d} g={g} s={s} b={bulk}")
        ls = {m.l for m in module.DEVICES}
        if len(ls) != 1:
            raise DrsarError(f"{module.NAME}: the StrongARM layout draws one gate length for all devices, got {ls}")
        for group in SAME_W:
            if len({self.dev[n].w for n in group}) != 1:
                raise DrsarError(f"{module.NAME}: {', '.join(group)} share one diffusion and need one width")
        for name, m in self.dev.items():
            if um2nm(m.w) < 420 and name != "MT":
                raise DrsarError(f"{module.NAME}: {name} narrower than 0.42 um does not fit the layout plan")

    def W(self, name) -> int:
        return um2nm(self.dev[name].w)

    # ------------------------------------------------------------------ drawing helpers
    def device(self, name: str, xs: int, xd: int, y: int, align: str = "bottom",
               gate: tuple[int, int] | None = None) -> Mosfet:
        """One finger with vertical gate between the source column xs and the drain column xd (|xs-xd| = c);
        diffusion bottom (align bottom) or top (align top) at y. gate: the y range of the gate stripe (default:
        the diffusion plus the end cap on both sides); contacts of the gate are drawn by the caller."""
        m = self.dev[name]
        w, b = self.W(name), self.b
        if abs(xs - xd) != self.c:
            raise DrsarError(f"layout: {name} columns {xs}, {xd} not one pitch apart")
        y0 = y if align == "bottom" else y - w
        x0, x1 = min(xs, xd) - E, max(xs, xd) + E
        diff = b.rect(T.DIFF, x0, y0, x1, y0 + w, None)
        ys = [y0 + v for v in contact_ys(w)]
        terms = {}
        for col, net in ((xs, m.s), (xd, m.d)):
            for yc in ys:
                b.rect(T.LICON, col - H, yc - H, col + H, yc + H, net)
            lo, hi = (y0 + v for v in li_span(w))
            li = b.rect(T.LI, col - H, lo, col + H, hi, net)
            terms[col] = Terminal(net, col, ys, li)
        gx = (xs + xd) // 2
        g0, g1 = gate if gate else (y0 - T.POLY_ENDCAP, y0 + w + T.POLY_ENDCAP)
        b.rect(T.POLY, gx - self.l // 2, min(g0, y0 - T.POLY_ENDCAP), gx + self.l // 2,
               max(g1, y0 + w + T.POLY_ENDCAP), m.g)
        rec = Mosfet(name, m.kind, w, self.l, diff, terms[xs], terms[xd], [], m.g, Xform(0, 0))
        self.mos[name] = rec
        return rec

    def gate_x(self, name) -> int:
        d = self.mos[name]
        return (d.s.x + d.d.x) // 2

    def poly_contact(self, x: int, y: int, net: str, li: str = "h", owner: str | None = None):
        """A poly contact at (x, y): licon, poly pad, npc, and li1 over it. li "h": a pad 0.34 x 0.17, "v":
        0.17 x 0.34. Returns the li1 box."""
        b = self.b
        b.rect(T.LICON, x - H, y - H, x + H, y + H, net)
        b.rect(T.POLY, x - POLY_PAD_X, y - POLY_PAD_Y, x + POLY_PAD_X, y + POLY_PAD_Y, net)
        n = H + T.NPC_ENC_PC
        b.rect(T.NPC, x - n, y - n, x + n, y + n)
        if li == "h":
            box = b.rect(T.LI, x - H - LI_PAD, y - H, x + H + LI_PAD, y + H, net)
        else:
            box = b.rect(T.LI, x - H, y - H - LI_PAD, x + H, y + H + LI_PAD, net)
        if owner:
            self.mos[owner].g.append((x, y))
        return box

    def mcon(self, x: int, y: int, net: str, vertical: bool = True):
        """An mcon with its met1 pad (0.03 / 0.06 enclosure; long axis vertical unless told)."""
        b = self.b
        b.rect(T.MCON, x - H, y - H, x + H, y + H, net)
        ex, ey = H + T.M1_ENC_MCON, H + T.M1_ENC_MCON_1D
        if not vertical:
            ex, ey = ey, ex
        return b.rect(T.MET1, x - ex, y - ey, x + ex, y + ey, net)

    def via_stack(self, x: int, y: int, net: str):
        """li1 -> met1 -> met2 at (x, y): an mcon with its pad and a via1 with its met1 and met2 pads."""
        self.mcon(x, y, net)
        P.via1(self.b, x, y, net, vertical=True)

    def li(self, x0, y0, x1, y1, net):
        return self.b.rect(T.LI, x0, y0, x1, y1, net)

    def m1(self, x0, y0, x1, y1, net):
        return self.b.rect(T.MET1, x0, y0, x1, y1, net)

    def vli(self, x, y0, y1, net):
        """A vertical li1 wire one contact wide on column x."""
        return self.li(x - H, min(y0, y1), x + H, max(y0, y1), net)

    def label(self, net: str, layer: tuple[int, int], x: int, y: int):
        self.net_labels.append((net, layer, (x, y)))

    # ------------------------------------------------------------------ build
    def build(self) -> Builder:
        b = self.b
        mt = self.draw_mt()
        y = self.draw_row_n(mt)
        y = self.draw_gap_and_row_p(y)
        y = self.draw_ready(y)
        self.draw_clk()
        self.rails()
        b.fill_notches()
        n = self.n
        boxes = {
            n["vdd"]: self.vdd_pin, n["vss"]: self.vss_pin, n["clk"]: self.clk_pin,
            self.dev["M1"].g: self.in_pins[self.dev["M1"].g], self.dev["M2"].g: self.in_pins[self.dev["M2"].g],
            n["outp"]: self.out_pins[n["outp"]], n["outn"]: self.out_pins[n["outn"]], n["ready"]: self.ready_pin,
        }
        for port in self.mod.PORTS:
            if port not in boxes:
                raise DrsarError(f"{self.mod.NAME}: no pin place for port {port}")
            b.pin(port, boxes[port])
        met2 = b.boxes(T.MET2)
        for net, box in b.labels:
            if any(not (m[2] <= box[0] or m[0] >= box[2] or m[3] <= box[1] or m[1] >= box[3]) for m in met2):
                raise DrsarError(f"{self.mod.NAME}: pin {net} lies under met2")
        b.net_labels = list(self.net_labels)
        return b

    # ------------------------------------------------------------------ MT
    def draw_mt(self):
        b = self.b
        wt = self.W("MT")
        m = self.dev["MT"]
        mt = P.mosfet(b, "MT", "n", wt, self.l, m.s, m.g, m.d, Xform(snap(wt / 2), 0, rot=True), pads="both")
        self.mos["MT"] = mt
        pads = sorted(mt.g)
        ybar = pads[0][1]
        for px, py in pads:
            P.mcon_pad(b, px, py, m.g)
        self.mt_pads = pads
        self.clk_pin = (pads[0][0] - MCON_PAD_W, ybar - MCON_PAD_H, pads[0][0] + MCON_PAD_W, ybar + MCON_PAD_H)
        return mt

    # ------------------------------------------------------------------ row N
    def draw_row_n(self, mt) -> int:
        c, st = self.c, self.step
        mt_top = mt.diff[3]
        ynb = mt_top + PC_N + T.LICON_W + T.PC_NDIFF_S + 20     # input gate contacts between MT and row N
        ynb = max(ynb, mt.d.li[3] + T.LI_S + 2 * LI_PAD + T.LICON_W + PC_N + 20)
        ynb = snap(ynb)
        yn = ynb + self.W("M1")                                  # row N diffusion tops
        self.yn = yn
        in_x = self.layout.get("in_pad_x", 500)
        for name, sgn in (("M1", -1), ("M2", 1)):
            self.device(name, 0, sgn * c, ynb, "bottom", gate=(ynb - PC_N - T.LICON_W, yn + T.POLY_ENDCAP))
        self.in_pins = {}
        for name, sgn in (("M1", -1), ("M2", 1)):
            net = self.dev[name].g
            gx = self.gate_x(name)
            yc = ynb - PC_N - H - 20
            self.b.rect(T.POLY, min(gx, sgn * in_x), yc - POLY_PAD_Y, max(gx, sgn * in_x), yc + POLY_PAD_Y, net)
            self.poly_contact(sgn * in_x, yc, net, li="h", owner=name)
            self.mcon(sgn * in_x, yc, net)
            self.in_pins[net] = self.m1(sgn * in_x - MCON_PAD_W, yc - 185, sgn * in_x + MCON_PAD_W, yc + 185, net)
        # tail column down to MT's drain row
        tail = self.n["tail"]
        self.vli(0, mt.d.li[1], self.mos["M1"].s.li[1] + 10, tail)
        self.label(tail, T.LI, 0, (mt.d.li[3] + self.mos["M1"].s.li[1]) // 2)
        # latch NMOS and output inverter NMOS, tops aligned with the pair; row P's left diffusion starts at the
        # reset device's drain (x9d), leaving the axis to the equalizer; xp's column is three pitches further out
        x9d = -(c // 2 + E + T.DIFF_S + E)    # -785: M9's drain (dp)
        x3d = x9d - 2 * c                     # -1645: M3's drain (xp), under row P's xp column
        x3s = x3d + c                         # -1215: M3's source (dp)
        x11s = x3d - st                       # -2215: M11's source (VSS); its drain (OUTP) one pitch further out
        self.x = {"x9d": x9d, "x3d": x3d, "x3s": x3s, "x11s": x11s, "x11d": x11s - c}
        self.device("M3", x3s, x3d, yn, "top")
        self.device("M4", -x3s, -x3d, yn, "top")
        self.device("M11", x11s, x11s - c, yn, "top")
        self.device("M13", -x11s, -(x11s - c), yn, "top")
        # dp: M1's drain to M3's source in li1, at M3's top contact; the met2 riser to M9 starts on it
        self.y_link = self.mos["M3"].s.ys[-1]
        for a, bb in (("M1", "M3"), ("M2", "M4")):
            ma, mb = self.mos[a], self.mos[bb]
            self.li(min(ma.d.x, mb.s.x) - H, self.y_link - H, max(ma.d.x, mb.s.x) + H, self.y_link + H, ma.d.net)
        return yn

    # ------------------------------------------------------------------ gap, row P
    def draw_gap_and_row_p(self, yn) -> int:
        b, c, st = self.b, self.c, self.step
        x, n = self.x, self.n
        # two li1 tracks: y1 (low) and y2 (high). Each latch node runs on y1 over its own half (from the output
        # inverter junction through its drain strap to the axis) and on y2 over the other half (to the stub of
        # the other half's gate line): mirror images of each other. xp turns from y1 to y2 in li1 on the axis;
        # xn crosses over it in met1 (a Z between two mcons just off the axis).
        pitch = self.layout.get("track_pitch", TRACK)
        m11_li_top = self.mos["M11"].s.li[3]
        y1 = max(yn + PC_N + H, m11_li_top + T.LI_S + H + LI_PAD) + self.layout.get("gap_low", 0)
        y2 = y1 + pitch
        # row P: the poly spacing above the stubs' contacts, and 10 nm more so that the dp/dn via stacks on row P
        # keep the metal1 spacing to the hood's roofs
        yp = y2 + POLY_PAD_Y + T.POLY_S + T.POLY_ENDCAP + 10 + self.layout.get("gap_high", 0)
        self.y1, self.y2, self.yp = y1, y2, yp
        # row P, left half from x9d outward: dp | M9 | VDD | M7 | xp | M5 | VDD, then M12; the equalizer on the axis
        x9d = x["x9d"]
        x7s = x9d - c                             # VDD, shared by M9 and M7
        xp_col = x["x3d"]                         # xp, over M3's drain
        x5s = xp_col - c                          # VDD
        x12d = x["x11d"]                          # OUTP over M11's drain
        x12s = x12d - c
        if x12d + E + T.DIFF_S > x5s - E:
            raise DrsarError("layout: M12 does not clear the row P diffusion")
        self.x.update(x7s=x7s, x5s=x5s, x12d=x12d, x12s=x12s)
        for sgn, (m5, m7, m9, m12) in ((1, ("M5", "M7", "M9", "M12")), (-1, ("M6", "M8", "M10", "M14"))):
            self.device(m9, sgn * x7s, sgn * x9d, yp, "bottom")
            self.device(m7, sgn * x7s, sgn * xp_col, yp, "bottom")
            self.device(m5, sgn * x5s, sgn * xp_col, yp, "bottom", gate=(y2 - 75, yp + self.W(m5) + T.POLY_ENDCAP))
            self.device(m12, sgn * x12s, sgn * x12d, yp, "bottom")
        self.device("M21", c // 2, -c // 2, yp, "bottom")      # source xp right of the axis, drain xn left
        # the latch-node drains of rows N and P: one li1 strap per half; output drains likewise
        for a, bb in (("M3", "M5"), ("M4", "M6"), ("M11", "M12"), ("M13", "M14")):
            ma, mb = self.mos[a], self.mos[bb]
            self.vli(ma.d.x, ma.d.li[3] - 10, mb.d.li[1] + 10, ma.d.net)
        self.label(n["xp"], T.LI, xp_col, (y2 + yp) // 2)
        self.label(n["xn"], T.LI, -xp_col, (y2 + yp) // 2)
        # latch gate lines: M3's gate up to y2, a jog at y2 to M5's gate (and mirrored)
        g3, g5 = self.gate_x("M3"), self.gate_x("M5")
        stub = self.layout.get("cross_stub_x", xp_col + 480)   # -1165 for l = 0.15
        cross = self.layout.get("cross_x", 340)                  # xn's mcons at -cross / +cross
        g11, g12 = self.gate_x("M11"), self.gate_x("M12")
        jx = g11 + self.l // 2 + POLY_PAD_X - 65  # output-inverter junction contact (-2285 for l = 0.15)
        for sgn, n3, n5 in ((1, "M3", "M5"), (-1, "M4", "M6")):
            # this half's latch gate line carries the other half's node
            net = self.dev[n3].g
            l3, l5 = sgn * g3, sgn * g5
            b.rect(T.POLY, l3 - self.l // 2, yn, l3 + self.l // 2, y2 + 75, net)
            b.rect(T.POLY, min(l3, l5) - self.l // 2, y2 - 75, max(l3, l5) + self.l // 2, y2 + 75, net)
            # the stub toward the axis, contacted at y2
            sx = sgn * stub
            b.rect(T.POLY, min(l3, sx), y2 - POLY_PAD_Y, max(l3, sx), y2 + POLY_PAD_Y, net)
            self.poly_contact(sx, y2, net, li="h", owner=n3)
            self.mos[n5].g.append((sx, y2))
        for sgn, n11, n12 in ((1, "M11", "M12"), (-1, "M13", "M14")):
            # the output inverter gates: M11 up and M12 down to a poly junction on the node's own track,
            # contacted toward the axis
            net = self.dev[n11].g
            gx11, gx12 = sgn * g11, sgn * g12
            b.rect(T.POLY, gx11 - self.l // 2, yn, gx11 + self.l // 2, y1 + 75, net)
            b.rect(T.POLY, gx12 - self.l // 2, y1 - 75, gx12 + self.l // 2, yp, net)
            b.rect(T.POLY, min(gx11, gx12) - self.l // 2, y1 - 75, max(gx11, gx12) + self.l // 2, y1 + 75, net)
            jxx = sgn * jx
            b.rect(T.POLY, min(gx11, jxx), y1 - 75, max(gx11, jxx), y1 + 75, net)
            self.poly_contact(jxx, y1, net, li="v", owner=n11)
            self.mos[n12].g.append((jxx, y1))
        xp, xn = n["xp"], n["xn"]
        # xp: y1 from its junction to the axis, up to y2 on the axis, y2 to the right-hand stub
        self.li(jx - H, y1 - H, H, y1 + H, xp)
        self.li(-H, y1 - H, H, y2 + H, xp)
        self.li(-H, y2 - H, -stub + H, y2 + H, xp)
        # xn: y1 from its junction to +cross, a met1 Z over the axis, y2 to the left-hand stub
        self.li(cross - H, y1 - H, -jx + H, y1 + H, xn)
        self.li(stub - H, y2 - H, -cross + H, y2 + H, xn)
        ym = (y1 + y2) // 2
        for xx, yy in ((cross, y1), (-cross, y2)):
            self.mcon(xx, yy, xn)
        self.m1(cross - 70, y1, cross + 70, ym + 70, xn)
        self.m1(-cross - 70, ym - 70, cross + 70, ym + 70, xn)
        self.m1(-cross - 70, ym - 70, -cross + 70, y2, xn)
        self.cross = cross
        # the crossing's hood: xn and xp each get a met1 wall between the crossing and the dp/dn and CLK risers of
        # one half (xn left, xp right; an mcon on the node's high track) and a roof from the wall over the
        # crossing toward the axis. The crossing is where xp and xn cannot be mirror images (xp in li1, xn in
        # met1); under the hood it couples to xp and xn themselves (and xp-xn coupling is one capacitor), not to
        # CLK, dp or dn, so that their edges kick both latch nodes alike.
        fence = self.layout.get("fence_x", cross + MCON_PAD_W + T.M1_S + MCON_PAD_W)          # 710
        ftop = y2 + MCON_PAD_H + T.M1_S + 140                                                 # roof top
        for sgn, net in ((-1, xn), (1, xp)):
            fx = sgn * fence
            self.mcon(fx, y2, net)
            self.m1(fx - 70, y1, fx + 70, ftop, net)
            self.m1(min(fx, sgn * T.M1_S // 2) - 70 * (sgn < 0), ftop - 140,
                    max(fx, sgn * T.M1_S // 2) + 70 * (sgn > 0), ftop, net)
        self.fence, self.ftop = fence, ftop
        # the equalizer: its xp column (right) down to xp's high track in li1 and up from xp's roof in met1, its
        # xn column (left) from the Z's upper mcon through xn's roof in met1: mirror images above the roofs
        eq = self.mos["M21"]
        self.vli(eq.s.x, y2, eq.s.li[1] + 10, eq.s.net)
        ye = eq.d.ys[0]
        for col, yb0 in ((eq.d, y2), (eq.s, ftop - 140)):
            self.mcon(col.x, ye, col.net)
            self.m1(col.x - 70, yb0, col.x + 70, ye, col.net)
        # dp / dn: named on the li1 link between the pair's drain and the latch NMOS source; a met2 riser from
        # the link to the reset device's drain
        for a, bb, r in (("M1", "M3", "M9"), ("M2", "M4", "M10")):
            ma, mb, mr = self.mos[a], self.mos[bb], self.mos[r]
            net = ma.d.net
            self.label(net, T.LI, (ma.d.x + mb.s.x) // 2 + (H if ma.d.x < 0 else -H), self.y_link)
            xr, yr = mr.d.x, mr.d.ys[-1]
            self.via_stack(xr, self.y_link, net)
            self.via_stack(xr, yr, net)
            b.rect(T.MET2, xr - 70, self.y_link, xr + 70, yr, net)
        # CLK over row P: the CLK gates rise to one poly bar just above the diffusions, contacted at +-x_cc
        clk_gates = ("M9", "M7", "M21", "M8", "M10")
        top = max(self.mos[m].diff[3] for m in clk_gates)
        yb = top + T.POLY_DIFF_S + 75
        xg = max(abs(self.gate_x(m)) for m in clk_gates)
        for m in clk_gates:
            gx = self.gate_x(m)
            b.rect(T.POLY, gx - self.l // 2, yp, gx + self.l // 2, yb + 75, n["clk"])
        b.rect(T.POLY, -xg - self.l // 2, yb - 75, xg + self.l // 2, yb + 75, n["clk"])
        xcc = self.layout.get("clk_contact_x", (x9d - c // 2) // 2)      # -500 for l = 0.15
        ycc = top + PC_P + H
        for sgn, owners in ((-1, ("M9", "M7")), (1, ("M10", "M8"))):
            self.poly_contact(sgn * abs(xcc), ycc, n["clk"], li="h")
            for o in owners:
                self.mos[o].g.append((sgn * abs(xcc), ycc))
        self.mos["M21"].g.append((abs(xcc), ycc))
        self.mos["M21"].g.append((-abs(xcc), ycc))
        self.clk_contact = (abs(xcc), ycc)
        ptop = max(m.diff[3] for m in self.mos.values() if m.kind == "p")
        y_tap = max(ycc + H + PC_P, ptop + T.DIFF_S, ycc + H + T.LI_S)
        return snap(y_tap)

    # ------------------------------------------------------------------ READY logic
    def draw_ready(self, y_tap) -> int:
        b, c, st, n = self.b, self.c, self.step, self.n
        tap_w = 290
        self.tap_y = (y_tap, y_tap + tap_w)
        # under row P2: the OUTN contact; row P2: k0 VDD | M17 (OUTP) | k1 rm | M18 (OUTN) | k2 rb around the axis,
        # then the READY inverter's M20 (e0 VDD, e1 READY)
        y_bb = y_tap + tap_w + max(PC_P + H, T.LI_S + H + LI_PAD)
        li_lo = min(li_span(self.W(m))[0] for m in ("M17", "M18", "M20"))    # li1 reach below row P2
        yp2 = y_bb + max(H + PC_P, H + LI_PAD + T.LI_S - li_lo)
        k = [-c, 0, c]
        e0 = k[2] + st
        e1 = e0 + c
        self.k, self.e = k, (e0, e1)
        wp = max(self.W("M17"), self.W("M20"))
        y_a = yp2 + wp + PC_P + H                     # OUTP contact (gap2, low)
        y_r = y_a + TRACK                              # rb track and the inverter's gate stub
        yn3 = y_r + H + PC_N
        self.y_ready = dict(y_bb=y_bb, yp2=yp2, y_a=y_a, y_r=y_r, yn3=yn3)
        ga, gb, gd = (k[0] + k[1]) // 2, (k[1] + k[2]) // 2, (e0 + e1) // 2
        # row P2
        self.device("M17", k[0], k[1], yp2, "bottom", gate=(yp2 - T.POLY_ENDCAP, yn3))
        self.device("M18", k[1], k[2], yp2, "bottom", gate=(y_bb, yn3))
        self.device("M20", e0, e1, yp2, "bottom", gate=(yp2 - T.POLY_ENDCAP, yn3))
        # row N3
        self.device("M15", k[0], k[1], yn3, "bottom")
        self.device("M16", k[2], k[1], yn3, "bottom")
        self.device("M19", e0, e1, yn3, "bottom")
        # gate contacts: OUTP (A) in gap2, OUTN (B) under row P2
        self.poly_contact(ga, y_a, n["outp"], li="h", owner="M17")
        self.mos["M15"].g.append((ga, y_a))
        self.poly_contact(gb, y_bb, n["outn"], li="v", owner="M18")
        self.mos["M16"].g.append((gb, y_bb))
        # rb: M18's drain (k2) up to y_r, across to the pull-down drain (k1) and up; on to the M19/M20 gate stub
        rb = n["rb"]
        m18, m15 = self.mos["M18"], self.mos["M15"]
        self.vli(k[2], m18.d.li[3] - 10, y_r + H, rb)
        self.vli(k[1], y_r - H, m15.d.li[1] + 10, rb)
        b.rect(T.POLY, e0, y_r - POLY_PAD_Y, gd, y_r + POLY_PAD_Y, rb)
        self.poly_contact(e0, y_r, rb, li="h", owner="M19")
        self.mos["M20"].g.append((e0, y_r))
        self.li(k[1] - H, y_r - H, e0, y_r + H, rb)
        self.label(rb, T.LI, (k[1] + k[2]) // 2, y_r)
        m17 = self.mos["M17"]
        self.label(n["rm"], T.LI, m17.d.x, m17.d.ys[0])
        # READY strap between M20 and M19 drains, the port pad on it
        m19, m20 = self.mos["M19"], self.mos["M20"]
        ready = n["ready"]
        self.vli(e1, m20.d.li[3] - 10, m19.d.li[1] + 10, ready)
        self.mcon(e1, y_r, ready)
        self.ready_pin = self.m1(e1 - MCON_PAD_W, y_r - 185, e1 + MCON_PAD_W, y_r + 185, ready)
        # OUTP: from M12's drain up (met1) to the A contact; OUTN: from M14's drain up and over to B
        self.out_pins = {}
        for name in ("M12", "M14"):
            m = self.mos[name]
            self.out_pins[m.d.net] = self.mcon(m.d.x, m.d.ys[-1], m.d.net)
        for name, gx, yy in (("M12", ga, y_a), ("M14", gb, y_bb)):
            m = self.mos[name]
            self.mcon(gx, yy, m.d.net, vertical=False)
            self.m1(m.d.x - 70, m.d.ys[-1], m.d.x + 70, yy + 70, m.d.net)
            self.m1(min(m.d.x - 70, gx), yy - 70, max(m.d.x + 70, gx), yy + 70, m.d.net)
        top = max(self.mos[m].diff[3] for m in ("M15", "M16", "M19"))
        return top

    # ------------------------------------------------------------------ CLK risers
    def draw_clk(self):
        """CLK: from each of MT's gate contacts a met1 riser outside the dp/dn risers up to the CLK contact
        of its half above row P."""
        clk = self.n["clk"]
        xcc, ycc = self.clk_contact
        via_half = T.VIA_W // 2 + T.M1_ENC_VIA                          # 130: the via stack's met1 half width
        rx = self.layout.get("clk_riser_x", abs(self.x["x9d"]) + via_half + T.M1_S + 70)   # 1125
        py = self.mt_pads[0][1]
        px = abs(self.mt_pads[0][0])
        for sgn in (-1, 1):
            xr, xp = sgn * rx, sgn * px
            self.m1(min(xr - 70, xp - MCON_PAD_W), py - MCON_PAD_H, max(xr + 70, xp + MCON_PAD_W),
                    py + MCON_PAD_H, clk)
            self.m1(xr - 70, py, xr + 70, ycc + 70, clk)
            self.mcon(sgn * xcc, ycc, clk, vertical=False)
            self.m1(min(xr - 70, sgn * xcc), ycc - 70, max(xr + 70, sgn * xcc), ycc + 70, clk)

    # ------------------------------------------------------------------ rails, wells, ring
    def rails(self):
        b, n = self.b, self.n
        vdd, vss = n["vdd"], n["vss"]
        pmos = [m for m in self.mos.values() if m.kind == "p"]
        nmos = [m for m in self.mos.values() if m.kind == "n"]
        row_p2 = [self.mos[m] for m in ("M17", "M18", "M20")]
        row_p = [m for m in pmos if m not in row_p2]
        tap_y0, tap_y1 = self.tap_y
        px0 = min(m.diff[0] for m in pmos)
        px1 = max(m.diff[2] for m in pmos)
        b.rect(T.TAP, px0, tap_y0, px1, tap_y1, vdd)
        b.rect(T.LI, px0, tap_y0, px1, tap_y1, vdd)
        b.rect(T.NSDM, px0 - T.IMP_ENC, tap_y0 - T.IMP_ENC, px1 + T.IMP_ENC, tap_y1 + T.IMP_ENC)
        yc = (tap_y0 + tap_y1) // 2
        lo, hi = px0 + T.TAP_ENC_LICON_1D + H, px1 - T.TAP_ENC_LICON_1D - H
        cnt = max(1, (hi - lo) // 500)
        for i in range(cnt + 1):
            xx = lo + snap(i * (hi - lo) / cnt)
            b.rect(T.LICON, xx - H, yc - H, xx + H, yc + H, vdd)
        vx = self.layout.get("vdd_pin_x", -1500)
        self.mcon(vx, yc, vdd)
        self.vdd_pin = self.m1(vx - MCON_PAD_W, yc - 185, vx + MCON_PAD_W, yc + 185, vdd)
        # VDD sources to the strip in li1
        for m in row_p:
            if m.s.net == vdd:
                self.vli(m.s.x, m.s.li[3] - 10, tap_y0 + 10, vdd)
        for m in row_p2:
            if m.s.net == vdd:
                self.vli(m.s.x, tap_y1 - 10, m.s.li[1] + 10, vdd)
        # nwell over row P, the strip and row P2
        nw = (px0 - T.NWELL_ENC_PDIFF, min(m.diff[1] for m in row_p) - T.NWELL_ENC_PDIFF,
              px1 + T.NWELL_ENC_PDIFF, max(m.diff[3] for m in row_p2) + T.NWELL_ENC_PDIFF)
        b.rect(T.NWELL, *nw)
        self.nwell = nw
        # implants: n rows below and above the well, p rows inside
        nlow = [m.diff for m in nmos if m.diff[3] < nw[1]]
        nhigh = [m.diff for m in nmos if m.diff[1] > nw[3]]
        for group in (nlow, nhigh):
            b.rect(T.NSDM, min(d[0] for d in group) - T.IMP_ENC, min(d[1] for d in group) - T.IMP_ENC,
                   max(d[2] for d in group) + T.IMP_ENC, max(d[3] for d in group) + T.IMP_ENC)
        group = [m.diff for m in row_p2]
        b.rect(T.PSDM, min(d[0] for d in group) - T.IMP_ENC, min(d[1] for d in group) - T.IMP_ENC,
               max(d[2] for d in group) + T.IMP_ENC, max(d[3] for d in group) + T.IMP_ENC)
        # ring: clear of everything inside by the spacing rules
        allb = b.bbox([T.DIFF, T.TAP])
        li_b, m1_b, po_b, m2_b = b.bbox([T.LI]), b.bbox([T.MET1]), b.bbox([T.POLY]), b.bbox([T.MET2])
        x0 = min(allb[0] - T.DIFF_S, nw[0] - T.PTAP_NWELL_S, li_b[0] - T.LI_S, m1_b[0] - T.M1_S, po_b[0] - 200)
        x1 = max(allb[2] + T.DIFF_S, nw[2] + T.PTAP_NWELL_S, li_b[2] + T.LI_S, m1_b[2] + T.M1_S, po_b[2] + 200)
        y0 = min(allb[1] - T.DIFF_S, li_b[1] - T.LI_S, m1_b[1] - T.M1_S, po_b[1] - 200, m2_b[1])
        y1 = max(allb[3] + T.DIFF_S, li_b[3] + T.LI_S, m1_b[3] + T.M1_S, po_b[3] + 200, m2_b[3])
        x1 = max(x1, -x0)
        x0 = -x1
        inner = (snap(x0), snap(y0), snap(x1), snap(y1))
        ring_w = 290
        outer = P.tap_ring(b, inner, ring_w, vss, "p")
        self.ring_inner, self.ring_outer = inner, outer
        self.vss_pin = (outer[0] + 1000, outer[1], outer[0] + 1000 + ring_w, outer[1] + ring_w)
        # p implant of row P joins the ring's (psdm spacing)
        rp = [m.diff for m in row_p]
        b.rect(T.PSDM, inner[0] - T.IMP_ENC, min(d[1] for d in rp) - T.IMP_ENC,
               inner[2] + T.IMP_ENC, max(d[3] for d in rp) + T.IMP_ENC)
        # VSS sources to the ring in li1: MT's source row, M11/M13 down, M15/M16/M19 up
        mt = self.mos["MT"]
        self.li(mt.s.li[0], inner[1] - 10, mt.s.li[2], mt.s.li[1] + 10, vss)
        for name in ("M11", "M13"):
            m = self.mos[name]
            self.vli(m.s.x, inner[1] - 10, m.s.li[1] + 10, vss)
        for name in ("M15", "M16", "M19"):
            m = self.mos[name]
            self.vli(m.s.x, m.s.li[3] - 10, inner[3] + 10, vss)
