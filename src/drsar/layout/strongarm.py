"""The StrongARM comparator layout with OAI21 READY logic (comparators 1-4 share it; each cell module supplies
its DEVICES, and may tune the plan through an optional LAYOUT dict: "track_pitch", "gap_low", "gap_high",
"cross_stub_x", "cross_x", "fence_x", "clk_riser_x", "clk_contact_x", "in_pad_x", "vdd_pin_x").

Floorplan, bottom to top (x in um for L = 0.15); the latch core is mirrored about x = 0 (left half: the xp side
M1 M3 M5 M7 M11 M12, right half their mirrors M2 M4 M6 M8 M13 M14). Contact columns are 0.43 um apart inside a
diffusion strip, 0.57 um apart across a diffusion break.

  ring    p-tap guard ring (VSS: tap, psdm, licon, li1, mcon, met1), one closed ring around everything
  MT      gate horizontal on the axis, CLK contacts at both ends (+-0.895); source row to the ring in li1, drain
          row (tail) up to the pair's shared source column in li1
  row N   one diffusion M1 | M2 sharing the tail column on the axis, input gate contacts below it; each half
          M3 (source dp at -1.0 tied to M1's drain by li1, drain xp at -1.43) and M11 (-2.0 VSS, -2.43 OUTP)
  gap     the cross-coupling. M3's gate line rises to a jog into M5's gate (one poly line, net xn), with a stub
          toward the axis contacted at -0.95 (and mirrored: M4/M6, net xp). Two li1 tracks: each latch node runs
          on the low track over its own half (output-inverter gate junction, drain strap) to the axis and on the
          high track over the other half to that half's stub, so xp and xn are mirror images of each other but
          for the crossing on the axis: xp turns up in li1, xn crosses over it in a short met1 Z (two mcons).
          A hood over the crossing: xp's met1 wall at -0.71 (on its low track) with a roof over the left half of
          the crossing, xn's mirror image on the right; the crossing couples to the hood (xp, xn) instead of
          CLK. CLK rises in met1 at +-1.035 from MT's two gate contacts, outside the hood
  row P   each half one diffusion VDD | M7 | xp | M5 | VDD (xp's drains of rows N and P are one li1 strap at
          -1.43) and M12 (OUTP over M11's drain, one li1 strap at -2.43)
  bar     each reset gate (M7, M8) turns toward the axis in a poly stub just above row P, contacted at +-0.525;
          a met1 bar joins the two contacts and the two CLK risers, and a met1 riser goes on up the axis
  strip   n-tap (VDD, li1) across the well; the sources of row P and row P2 reach it in li1
  row P2  READY pull-ups VDD | M18 (OUTP) | rm | M19 (OUTN) | rb | M20 (CLK) | VDD on one diffusion, M20 on the
          axis, and M22; the CLK and OUTN contacts sit under row P2, M17's gate comes down beside row P2
  gap2    OUTP's contact, a li1 jumper taking M20's source to M22's (VDD), rb in li1 from M19/M20's drain to
          M15/M16's drain and to the M21/M22 gate stub; the READY strap and pin
  row N3  READY pull-downs ro | M15 | rb | M16 | ro on one diffusion (sharing the pull-ups' OUTP and OUTN gate
          lines), M17 (ro <- CLK) and M21; ro joined in li1 above the row; VSS sources up to the ring

OUTP rises in met1 from M12's drain to its contact in gap2, OUTN from M14's drain to its contact under row P2.
Internal nets carry text labels (label purpose, no pin) so extraction reports them by name.
"""
from __future__ import annotations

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

# The netlist the plan is drawn for: name -> (kind, d, g, s). Cells that differ get a clear error.
TOPOLOGY = {
    "MT": ("n", "tail", "CLK", "VSS"),
    "M1": ("n", "dp", "INP", "tail"), "M2": ("n", "dn", "INN", "tail"),
    "M3": ("n", "xp", "xn", "dp"), "M4": ("n", "xn", "xp", "dn"),
    "M5": ("p", "xp", "xn", "VDD"), "M6": ("p", "xn", "xp", "VDD"),
    "M7": ("p", "xp", "CLK", "VDD"), "M8": ("p", "xn", "CLK", "VDD"),
    "M11": ("n", "OUTP", "xp", "VSS"), "M12": ("p", "OUTP", "xp", "VDD"),
    "M13": ("n", "OUTN", "xn", "VSS"), "M14": ("p", "OUTN", "xn", "VDD"),
    "M15": ("n", "rb", "OUTP", "ro"), "M16": ("n", "rb", "OUTN", "ro"), "M17": ("n", "ro", "CLK", "VSS"),
    "M18": ("p", "rm", "OUTP", "VDD"), "M19": ("p", "rb", "OUTN", "rm"), "M20": ("p", "rb", "CLK", "VDD"),
    "M21": ("n", "READY", "rb", "VSS"), "M22": ("p", "READY", "rb", "VDD"),
}
# devices that share one diffusion need one width
SAME_W = (("M1", "M2"), ("M5", "M7"), ("M6", "M8"), ("M18", "M19", "M20"), ("M15", "M16"))
# labels naming the internal nets (text only, no pin)
INTERNAL = ("xp", "xn", "dp", "dn", "tail", "rb", "ro", "rm")


class StrongArm:
    def __init__(self, module):
        self.mod = module
        self.dev = {m.name: m for m in module.DEVICES}
        if set(self.dev) != set(TOPOLOGY):
            raise DrsarError(f"{module.NAME}: the StrongARM layout draws devices {sorted(TOPOLOGY)}, "
                             f"the cell lists {sorted(self.dev)}")
        for name, (kind, d, g, s) in TOPOLOGY.items():
            m = self.dev[name]
            if (m.kind, m.d, m.g, m.s) != (kind, d, g, s) or m.b != ("VSS" if kind == "n" else "VDD"):
                raise DrsarError(f"{module.NAME}: {name} is {m.kind} d={m.d} g={m.g} s={m.s} b={m.b}; the "
                                 f"StrongARM layout draws {kind} d={d} g={g} s={s}")
        ls = {m.l for m in module.DEVICES}
        if len(ls) != 1:
            raise DrsarError(f"{module.NAME}: the StrongARM layout draws one gate length for all devices, got {ls}")
        for group in SAME_W:
            ws = {self.dev[n].w for n in group}
            if len(ws) != 1:
                raise DrsarError(f"{module.NAME}: {', '.join(group)} share one diffusion and need one width")
        for name in self.dev:
            if self.W(name) < 420 and name != "MT":
                raise DrsarError(f"{module.NAME}: {name} narrower than 0.42 um does not fit the layout plan")
        self.l = um2nm(ls.pop())
        self.c = self.l + 2 * (T.LICON_GATE_S + H)    # 430: column pitch inside a strip
        self.step = 2 * E + T.DIFF_S                    # 570: column step between separate strips
        self.layout = dict(getattr(module, "LAYOUT", {}))
        self.b = Builder()
        self.mos: dict[str, Mosfet] = {}
        self.net_labels: list[tuple[str, tuple[int, int], tuple[int, int]]] = []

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
            lo, hi = ys[0] - H - T.LI_ENC_LICON_1D, ys[-1] + H + T.LI_ENC_LICON_1D
            if (hi - lo) * T.LI_W < T.LI_AREA + 2000:
                lo, hi = lo - 10, hi + 10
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

    def poly_contact(self, x: int, y: int, net: str, li: str = "h", li_lr: tuple[int, int] | None = None,
                     owner: str | None = None) -> tuple[int, int, int, int]:
        """A poly contact at (x, y): licon, poly pad, npc, and li1 over it. li "h": a pad 0.34 x 0.17 (li_lr
        overrides its left/right extension beyond the licon), "v": 0.17 x 0.34. Returns the li1 box."""
        b = self.b
        b.rect(T.LICON, x - H, y - H, x + H, y + H, net)
        b.rect(T.POLY, x - POLY_PAD_X, y - POLY_PAD_Y, x + POLY_PAD_X, y + POLY_PAD_Y, net)
        n = H + T.NPC_ENC_PC
        b.rect(T.NPC, x - n, y - n, x + n, y + n)
        if li == "h":
            lft, rgt = li_lr if li_lr else (LI_PAD, LI_PAD)
            box = b.rect(T.LI, x - H - lft, y - H, x + H + rgt, y + H, net)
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
        self.rails()
        b.fill_notches()
        boxes = {
            "VDD": self.vdd_pin, "VSS": self.vss_pin, "CLK": self.clk_pin, "INP": self.in_pins["INP"],
            "INN": self.in_pins["INN"], "OUTP": self.out_pins["OUTP"], "OUTN": self.out_pins["OUTN"],
            "READY": self.ready_pin,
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
            P.mcon_pad(b, px, py, "CLK")
        self.mt_pads = pads
        self.clk_pin = (pads[0][0] - 115, ybar - 145, pads[0][0] + 115, ybar + 145)
        self.clk_y0 = ybar
        return mt

    # ------------------------------------------------------------------ row N
    def draw_row_n(self, mt) -> int:
        c, st = self.c, self.step
        mt_top = mt.diff[3]
        ynb = mt_top + PC_N + T.LICON_W + T.PC_NDIFF_S + 20     # input gate contacts between MT and row N
        ynb = max(ynb, mt.d.li[3] + T.LI_S + 2 * LI_PAD + T.LICON_W + PC_N + 20)
        ynb = snap(ynb)
        w1 = self.W("M1")
        yn = ynb + w1                                           # row N diffusion tops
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
            self.poly_contact(sgn * in_x, yc, net, li="v", owner=name)
            self.mcon(sgn * in_x, yc, net)
            self.in_pins[net] = self.m1(sgn * in_x - 115, yc - 185, sgn * in_x + 115, yc + 185, net)
        # tail column down to MT's drain row
        self.vli(0, mt.d.li[1], self.mos["M1"].s.li[1] + 10, "tail")
        self.label("tail", T.LI, 0, (mt.d.li[3] + self.mos["M1"].s.li[1]) // 2)
        # latch NMOS and output inverter NMOS, tops aligned with the pair
        x3d = -(c + st + c)          # M3 drain (xp) column
        x3s = x3d + c                # M3 source (dp) column
        x11s = x3d - st              # M11 source (VSS) column; its drain (OUTP) one pitch further out
        self.x = {"x3d": x3d, "x3s": x3s, "x11s": x11s, "x11d": x11s - c}
        self.device("M3", x3s, x3d, yn, "top")
        self.device("M4", -x3s, -x3d, yn, "top")
        self.device("M11", x11s, x11s - c, yn, "top")
        self.device("M13", -x11s, -(x11s - c), yn, "top")
        # dp: M1 drain to M3 source in li1, at M3's top contact
        for a, bb in (("M1", "M3"), ("M2", "M4")):
            ma, mb = self.mos[a], self.mos[bb]
            yc = mb.s.ys[-1]
            self.li(min(ma.d.x, mb.s.x) - H, yc - H, max(ma.d.x, mb.s.x) + H, yc + H, ma.d.net)
        return yn

    # ------------------------------------------------------------------ gap, row P
    def draw_gap_and_row_p(self, yn) -> int:
        b, c, st = self.b, self.c, self.step
        x = self.x
        # two li1 tracks: y1 (low) and y2 (high). Each latch node runs on y1 over its own half (from the output
        # inverter junction through its drain strap to the axis) and on y2 over the other half (to the stub of
        # the other half's gate line): mirror images of each other. xp turns from y1 to y2 in li1 on the axis;
        # xn crosses over it in met1 (a Z between two mcons just off the axis).
        pitch = self.layout.get("track_pitch", TRACK)
        m11_li_top = self.mos["M11"].s.li[3]
        y1 = max(yn + PC_N + H, m11_li_top + T.LI_S + H + LI_PAD) + self.layout.get("gap_low", 0)
        y2 = y1 + pitch
        yp = y2 + POLY_PAD_Y + T.POLY_S + T.POLY_ENDCAP + self.layout.get("gap_high", 0)
        self.y1, self.y2, self.yp = y1, y2, yp
        # row P, left half from the axis outward: VDD | M7 | xp | M5 | VDD, then M12
        xp_col = x["x3d"]
        x7s = xp_col + c                          # VDD
        x5s = xp_col - c                          # VDD
        x12d = x["x11d"]                          # OUTP over M11's drain
        x12s = x12d - c
        if x12d + E + T.DIFF_S > x5s - E:
            raise DrsarError("layout: M12 does not clear the row P diffusion")
        self.x.update(x7s=x7s, x5s=x5s, x12d=x12d, x12s=x12s)
        for sgn, (m5, m7, m12) in ((1, ("M5", "M7", "M12")), (-1, ("M6", "M8", "M14"))):
            self.device(m7, sgn * x7s, sgn * xp_col, yp, "bottom")
            self.device(m5, sgn * x5s, sgn * xp_col, yp, "bottom", gate=(y2 - 75, yp + self.W(m5) + T.POLY_ENDCAP))
            self.device(m12, sgn * x12s, sgn * x12d, yp, "bottom")
        # the latch-node drains of rows N and P: one li1 strap per half; output drains likewise
        for a, bb in (("M3", "M5"), ("M4", "M6"), ("M11", "M12"), ("M13", "M14")):
            ma, mb = self.mos[a], self.mos[bb]
            self.vli(ma.d.x, ma.d.li[3] - 10, mb.d.li[1] + 10, ma.d.net)
        self.label("xp", T.LI, xp_col, (y2 + yp) // 2)
        self.label("xn", T.LI, -xp_col, (y2 + yp) // 2)
        # latch gate lines: M3's gate up to y2, a jog at y2 to M5's gate (and mirrored)
        g3, g5 = self.gate_x("M3"), self.gate_x("M5")
        stub = self.layout.get("cross_stub_x", xp_col + 480)   # -950 for l = 0.15
        cross = self.layout.get("cross_x", 340)                  # xn's mcons at -cross / +cross
        g11, g12 = self.gate_x("M11"), self.gate_x("M12")
        jx = g11 + self.l // 2 + POLY_PAD_X - 65  # output-inverter junction contact (-2070 for l = 0.15)
        for sgn, net, n3, n5, n11, n12, far in ((1, "xn", "M3", "M5", "M11", "M12", "M4"),
                                                  (-1, "xp", "M4", "M6", "M13", "M14", "M3")):
            # this half's latch gate line carries the other half's node `net`
            l3, l5 = sgn * g3, sgn * g5
            b.rect(T.POLY, l3 - self.l // 2, yn, l3 + self.l // 2, y2 + 75, net)
            b.rect(T.POLY, min(l3, l5) - self.l // 2, y2 - 75, max(l3, l5) + self.l // 2, y2 + 75, net)
            # the stub toward the axis, contacted at y2
            sx = sgn * stub
            b.rect(T.POLY, min(l3, sx), y2 - POLY_PAD_Y, max(l3, sx), y2 + POLY_PAD_Y, net)
            self.poly_contact(sx, y2, net, li="h", owner=n3)
            self.mos[n5].g.append((sx, y2))
        for sgn, net, n11, n12 in ((1, "xp", "M11", "M12"), (-1, "xn", "M13", "M14")):
            # the output inverter gates: M11 up and M12 down to a poly junction on the node's own track,
            # contacted toward the axis
            yj = y1
            gx11, gx12 = sgn * g11, sgn * g12
            b.rect(T.POLY, gx11 - self.l // 2, yn, gx11 + self.l // 2, yj + 75, net)
            b.rect(T.POLY, gx12 - self.l // 2, yj - 75, gx12 + self.l // 2, yp, net)
            b.rect(T.POLY, min(gx11, gx12) - self.l // 2, yj - 75, max(gx11, gx12) + self.l // 2, yj + 75, net)
            jxx = sgn * jx
            b.rect(T.POLY, min(gx11, jxx), yj - 75, max(gx11, jxx), yj + 75, net)
            self.poly_contact(jxx, yj, net, li="v", owner=n11)
            self.mos[n12].g.append((jxx, yj))
        # xp: y1 from its junction to the axis, up to y2 on the axis, y2 to the right-hand stub
        self.li(jx - H, y1 - H, H, y1 + H, "xp")
        self.li(-H, y1 - H, H, y2 + H, "xp")
        self.li(-H, y2 - H, -stub + H, y2 + H, "xp")
        # xn: y1 from its junction to +cross, a met1 Z over the axis, y2 to the left-hand stub
        self.li(cross - H, y1 - H, -jx + H, y1 + H, "xn")
        self.li(stub - H, y2 - H, -cross + H, y2 + H, "xn")
        ym = (y1 + y2) // 2
        for xx, yy in ((cross, y1), (-cross, y2)):
            self.mcon(xx, yy, "xn")
        self.m1(cross - 70, y1, cross + 70, ym + 70, "xn")
        self.m1(-cross - 70, ym - 70, cross + 70, ym + 70, "xn")
        self.m1(-cross - 70, ym - 70, -cross + 70, y2, "xn")
        # the crossing's hood: xp and xn each get a met1 wall between the crossing and the CLK riser of their
        # own half (xp left, xn right; an mcon on the node's low track) and a roof from the wall over the
        # crossing toward the axis. The crossing is where xp and xn cannot be mirror images (xp in li1, xn in
        # met1); under the hood it couples to xp and xn themselves (and xp-xn coupling is one capacitor), not
        # to CLK, so that the clock edge kicks both latch nodes alike.
        fence = self.layout.get("fence_x", cross + MCON_PAD_W + T.M1_S + MCON_PAD_W)          # 710
        ftop = y2 + MCON_PAD_H + T.M1_S + 140                                                 # roof top
        for sgn, net in ((-1, "xp"), (1, "xn")):
            fx = sgn * fence
            self.mcon(fx, y1, net)
            self.m1(fx - 70, y1, fx + 70, ftop, net)
            self.m1(min(fx, sgn * T.M1_S // 2) - 70 * (sgn < 0), ftop - 140,
                    max(fx, sgn * T.M1_S // 2) + 70 * (sgn > 0), ftop, net)
        self.fence = fence
        # dp / dn: named on the li1 link between the pair's drain and the latch NMOS source
        for a, bb, net in (("M1", "M3", "dp"), ("M2", "M4", "dn")):
            ma, mb = self.mos[a], self.mos[bb]
            self.label(net, T.LI, (ma.d.x + mb.s.x) // 2, mb.s.ys[-1])
        # CLK over row P: each reset gate runs up to a poly stub just above the diffusion, toward the axis,
        # contacted beside the row's inner end (licon.9 clearance from the p diffusion); a met1 bar joins the
        # two contacts and the two risers from MT's gate contacts, and the READY riser leaves it on the axis
        top = max(self.mos[n].diff[3] for n in ("M7", "M8"))
        inner = min(self.mos["M8"].diff[0], -self.mos["M7"].diff[2])      # inner diffusion edge, 850
        yb = top + T.POLY_DIFF_S + 75
        xc = snap(inner - PC_P - H - 5)                                      # 525 for l = 0.15
        xc = self.layout.get("clk_contact_x", xc)
        for sgn, name in ((-1, "M7"), (1, "M8")):
            gx = self.gate_x(name)
            b.rect(T.POLY, gx - self.l // 2, yp, gx + self.l // 2, yb + 75, "CLK")
            b.rect(T.POLY, min(gx, sgn * xc), yb - 75, max(gx, sgn * xc), yb + 75, "CLK")
            self.poly_contact(sgn * xc, yb, "CLK", li="h")
            self.mcon(sgn * xc, yb, "CLK", vertical=False)
        self.clk_bar_y = yb
        self.clk_contact_x = xc
        ptop = max(self.mos[n].diff[3] for n in ("M12", "M14", "M5", "M6"))
        y_tap = max(yb + H + PC_P, ptop + T.DIFF_S, yb + H + T.LI_S)
        return snap(y_tap)

    # ------------------------------------------------------------------ READY logic
    def draw_ready(self, y_tap) -> int:
        b, c, st = self.b, self.c, self.step
        tap_w = 290
        self.tap_y = (y_tap, y_tap + tap_w)
        # under row P2: the CLK contact on the axis (the riser ends there), above it the OUTN contact with
        # OUTN's met1 arriving from the right over the end of the riser
        y_cc = y_tap + tap_w + max(PC_P + H, T.LI_S + H + LI_PAD)
        y_bb = y_cc + max(MCON_PAD_H + T.M1_S + 70, 2 * POLY_PAD_Y + 140)   # poly pads diagonal >= 0.21
        yp2 = y_bb + max(H + PC_P, H + LI_PAD + T.LI_S - 45)
        # row P2 columns: k0 VDD | M18 (OUTP) | k1 rm | M19 (OUTN) | k2 rb | M20 (CLK) | k3 VDD, M20 on the axis
        k = [-c // 2 - 2 * c, -c // 2 - c, -c // 2, c // 2]     # -1075, -645, -215, 215 for l = 0.15
        f0 = k[2] + st                                          # M17 (row N3): drain ro, source VSS
        f1 = f0 + c
        e0 = f1 + st                                            # M21 / M22: source, drain READY
        e1 = e0 + c
        self.k, self.e, self.f = k, (e0, e1), (f0, f1)
        y_a = yp2 + self.W("M18") + PC_P + H              # OUTP contact and the VDD jumper (gap2, low)
        y_r = max(y_a + TRACK, yp2 + self.W("M22") + PC_P + H)
        yn3 = y_r + H + PC_N
        self.y_ready = dict(y_cc=y_cc, y_bb=y_bb, yp2=yp2, y_a=y_a, y_r=y_r, yn3=yn3)
        ga, gb, gc = (k[0] + k[1]) // 2, (k[1] + k[2]) // 2, (k[2] + k[3]) // 2
        gd = (e0 + e1) // 2
        g17 = (f0 + f1) // 2
        # row P2
        self.device("M18", k[0], k[1], yp2, "bottom", gate=(yp2 - T.POLY_ENDCAP, yn3))
        self.device("M19", k[1], k[2], yp2, "bottom", gate=(y_bb, yn3))
        self.device("M20", k[3], k[2], yp2, "bottom", gate=(y_cc, yp2 + self.W("M20") + T.POLY_ENDCAP))
        self.device("M22", e0, e1, yp2, "bottom", gate=(yp2 - T.POLY_ENDCAP, yn3))
        # row N3
        self.device("M15", k[0], k[1], yn3, "bottom")
        self.device("M16", k[2], k[1], yn3, "bottom")
        self.device("M17", f1, f0, yn3, "bottom", gate=(y_cc, yn3 + self.W("M17") + T.POLY_ENDCAP))
        self.device("M21", e0, e1, yn3, "bottom")
        # gate contacts: OUTP (A) in gap2, OUTN (B) and CLK under row P2 (M17's gate comes down beside P2)
        self.poly_contact(ga, y_a, "OUTP", li="h", owner="M18")
        self.mos["M15"].g.append((ga, y_a))
        self.poly_contact(gb, y_bb, "OUTN", li="v", owner="M19")
        self.mos["M16"].g.append((gb, y_bb))
        self.poly_contact(gc, y_cc, "CLK", li="v", owner="M20")
        self.mos["M17"].g.append((gc, y_cc))
        b.rect(T.POLY, gc, y_cc - 75, g17 + self.l // 2, y_cc + 75, "CLK")
        # M20's source (k3) reaches VDD through a li1 jumper in gap2 to M22's source
        m20, m22 = self.mos["M20"], self.mos["M22"]
        self.vli(k[3], m20.s.li[3] - 10, y_a + H, "VDD")
        self.vli(e0, m22.s.li[3] - 10, y_a + H, "VDD")
        self.li(k[3] - H, y_a - H, e0 + H, y_a + H, "VDD")
        # rb: M20/M19 drain (k2) up to y_r, across to M16/M15 drain (k1) and up; on to the M21/M22 gate stub
        m19, m15 = self.mos["M19"], self.mos["M15"]
        self.vli(k[2], m19.d.li[3] - 10, y_r + H, "rb")
        self.vli(k[1], y_r - H, m15.d.li[1] + 10, "rb")
        b.rect(T.POLY, e0, y_r - POLY_PAD_Y, gd, y_r + POLY_PAD_Y, "rb")
        self.poly_contact(e0, y_r, "rb", li="h", owner="M21")
        self.mos["M22"].g.append((e0, y_r))
        self.li(k[1] - H, y_r - H, e0, y_r + H, "rb")
        self.label("rb", T.LI, (k[2] + gc) // 2 + 40, y_r)
        m18 = self.mos["M18"]
        self.label("rm", T.LI, m18.d.x, m18.d.ys[0])
        # READY strap between M22 and M21 drains, the port pad on it
        m21 = self.mos["M21"]
        self.vli(e1, m22.d.li[3] - 10, m21.d.li[1] + 10, "READY")
        self.mcon(e1, y_r, "READY")
        self.ready_pin = self.m1(e1 - 115, y_r - 185, e1 + 115, y_r + 185, "READY")
        # ro: k0, k2 and M17's drain joined in li1 above row N3
        y_ro = max(self.mos[n].d.li[3] for n in ("M15", "M16")) + T.LI_S + H
        for xcol, m in ((k[0], self.mos["M15"].s), (k[2], self.mos["M16"].s), (f0, self.mos["M17"].d)):
            self.vli(xcol, m.li[1] + 10, y_ro + H, "ro")
        self.li(k[0] - H, y_ro - H, f0 + H, y_ro + H, "ro")
        self.label("ro", T.LI, (k[0] + k[2]) // 2, y_ro)
        self.y_ready["y_ro"] = y_ro
        # CLK: two risers, one from each of MT's gate contacts (inside the latch NMOS source columns), around
        # the latch-node crossing on the axis, up to the met1 bar over row P; from its middle the READY riser
        # goes on up the axis
        y_hi = self.clk_bar_y
        rx = abs(self.layout.get("clk_riser_x", self.fence + MCON_PAD_W + T.M1_S + 70))    # 1035 for l = 0.15
        py = self.mt_pads[0][1]
        for xr in (-rx, rx):
            # the riser starts on MT's gate contact pad: one rectangle over the pad and the riser's foot
            px = abs(self.mt_pads[0][0]) * (1 if xr > 0 else -1)
            self.m1(min(xr - 70, px - MCON_PAD_W), py - MCON_PAD_H, max(xr + 70, px + MCON_PAD_W), py + MCON_PAD_H,
                    "CLK")
            self.m1(xr - 70, py, xr + 70, y_hi + 70, "CLK")
        self.m1(-rx - 70, y_hi - 70, rx + 70, y_hi + 70, "CLK")
        self.m1(-70, y_hi, 70, y_cc, "CLK")
        self.mcon(0, y_cc, "CLK")
        # OUTP: from M12's drain up (met1) to the A contact; OUTN: from M14's drain up and over to B
        self.out_pins = {}
        for name, net in (("M12", "OUTP"), ("M14", "OUTN")):
            m = self.mos[name]
            self.out_pins[net] = self.mcon(m.d.x, m.d.ys[-1], net)
        m12, m14 = self.mos["M12"], self.mos["M14"]
        self.mcon(ga, y_a, "OUTP", vertical=False)
        self.m1(m12.d.x - 70, m12.d.ys[-1], m12.d.x + 70, y_a + 70, "OUTP")
        self.m1(m12.d.x - 70, y_a - 70, ga, y_a + 70, "OUTP")
        self.mcon(gb, y_bb, "OUTN")
        self.m1(m14.d.x - 70, m14.d.ys[-1], m14.d.x + 70, y_bb + 70, "OUTN")
        self.m1(gb, y_bb - 70, m14.d.x + 70, y_bb + 70, "OUTN")
        top = max(self.mos[n].diff[3] for n in ("M15", "M16", "M17", "M21"))
        return max(top, y_ro + H)

    # ------------------------------------------------------------------ rails, wells, ring
    def rails(self):
        b = self.b
        pmos = [m for m in self.mos.values() if m.kind == "p"]
        nmos = [m for m in self.mos.values() if m.kind == "n"]
        row_p = [self.mos[n] for n in ("M5", "M6", "M7", "M8", "M12", "M14")]
        row_p2 = [self.mos[n] for n in ("M18", "M19", "M20", "M22")]
        tap_y0, tap_y1 = self.tap_y
        px0 = min(m.diff[0] for m in pmos)
        px1 = max(m.diff[2] for m in pmos)
        b.rect(T.TAP, px0, tap_y0, px1, tap_y1, "VDD")
        b.rect(T.LI, px0, tap_y0, px1, tap_y1, "VDD")
        b.rect(T.NSDM, px0 - T.IMP_ENC, tap_y0 - T.IMP_ENC, px1 + T.IMP_ENC, tap_y1 + T.IMP_ENC)
        yc = (tap_y0 + tap_y1) // 2
        lo, hi = px0 + T.TAP_ENC_LICON_1D + H, px1 - T.TAP_ENC_LICON_1D - H
        n = max(1, (hi - lo) // 500)
        for i in range(n + 1):
            xx = lo + snap(i * (hi - lo) / n)
            b.rect(T.LICON, xx - H, yc - H, xx + H, yc + H, "VDD")
        vx = self.layout.get("vdd_pin_x", -1500)
        self.mcon(vx, yc, "VDD")
        self.vdd_pin = self.m1(vx - 115, yc - 185, vx + 115, yc + 185, "VDD")
        # VDD sources to the strip in li1
        for m in row_p:
            if m.s.net == "VDD":
                self.vli(m.s.x, m.s.li[3] - 10, tap_y0 + 10, "VDD")
        for m in row_p2:
            if m.s.net == "VDD" and m.name != "M20":      # M20's source takes the jumper to M22's
                self.vli(m.s.x, tap_y1 - 10, m.s.li[1] + 10, "VDD")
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
        for group in ([m.diff for m in row_p2],):
            b.rect(T.PSDM, min(d[0] for d in group) - T.IMP_ENC, min(d[1] for d in group) - T.IMP_ENC,
                   max(d[2] for d in group) + T.IMP_ENC, max(d[3] for d in group) + T.IMP_ENC)
        # ring: clear of everything inside by the spacing rules
        allb = b.bbox([T.DIFF, T.TAP])
        li_b, m1_b, po_b = b.bbox([T.LI]), b.bbox([T.MET1]), b.bbox([T.POLY])
        x0 = min(allb[0] - T.DIFF_S, nw[0] - T.PTAP_NWELL_S, li_b[0] - T.LI_S, m1_b[0] - T.M1_S, po_b[0] - 200)
        x1 = max(allb[2] + T.DIFF_S, nw[2] + T.PTAP_NWELL_S, li_b[2] + T.LI_S, m1_b[2] + T.M1_S, po_b[2] + 200)
        y0 = min(allb[1] - T.DIFF_S, li_b[1] - T.LI_S, m1_b[1] - T.M1_S, po_b[1] - 200)
        y1 = max(allb[3] + T.DIFF_S, li_b[3] + T.LI_S, m1_b[3] + T.M1_S, po_b[3] + 200)
        x1 = max(x1, -x0)
        x0 = -x1
        inner = (snap(x0), snap(y0), snap(x1), snap(y1))
        ring_w = 290
        outer = P.tap_ring(b, inner, ring_w, "VSS", "p")
        self.ring_inner, self.ring_outer = inner, outer
        self.vss_pin = (outer[0] + 1000, outer[1], outer[0] + 1000 + ring_w, outer[1] + ring_w)
        # p implant of row P joins the ring's (psdm spacing)
        rp = [m.diff for m in row_p]
        b.rect(T.PSDM, inner[0] - T.IMP_ENC, min(d[1] for d in rp) - T.IMP_ENC,
               inner[2] + T.IMP_ENC, max(d[3] for d in rp) + T.IMP_ENC)
        # VSS sources to the ring in li1: MT's source row, M11/M13 down, M17/M21 up
        mt = self.mos["MT"]
        self.li(mt.s.li[0], inner[1] - 10, mt.s.li[2], mt.s.li[1] + 10, "VSS")
        for name in ("M11", "M13"):
            m = self.mos[name]
            self.vli(m.s.x, inner[1] - 10, m.s.li[1] + 10, "VSS")
        for name in ("M17", "M21"):
            m = self.mos[name]
            self.vli(m.s.x, m.s.li[3] - 10, inner[3] + 10, "VSS")
