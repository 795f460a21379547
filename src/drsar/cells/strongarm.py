"""The StrongARM comparator: the one table of its devices (connectivity, role, mirror), from which each comparator
cell builds its DEVICES out of a size set. The netlist template and the layout generator (drsar.layout.strongarm)
both read a cell's DEVICES; neither keeps a copy of the connectivity.

Circuit (Nunes Section II-C: a StrongARM latch with reset): the tail switch MT (CLK) starts a decision; the input
pair M1/M2 discharges the pair's drains dp/dn, the latch NMOS M3/M4 and PMOS M5/M6 (cross-coupled) regenerate on
the latch nodes xp/xn. While CLK is low every node that regenerates is held at VDD by a reset PMOS of its own:
M7/M8 on xp/xn and M9/M10 on dp/dn (spec [cells.<cell>.reset]). The output inverters M11-M14 give OUTP = not xp
and OUTN = not xn (xp is the node that falls first when INP > INN, so OUTP rises). READY = OUTP or OUTN: a NOR2
(M15/M16 in parallel to VSS, M17/M18 in series from VDD, internal node rm) gives rb, the inverter M19/M20 gives
READY. CLK does not enter the READY gate: READY falls only once an output has fallen, that is after the latch
node behind it has been reset.

Offset trim (not built yet): the trim loads the pair's drains dp and dn (they carry the input-referred signal
before regeneration); its devices will be further rows of TOPOLOGY with their own size keys, and the layout
places them beside the output-inverter NMOS at the ends of row N (see drsar.layout.strongarm).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import DrsarError
from .device import Mos

PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN", "READY")
# the nodes that regenerate during a decision; each has a reset PMOS (gate CLK) to VDD
RESET_NODES = ("xp", "xn", "dp", "dn")


@dataclass(frozen=True)
class Row:
    name: str
    kind: str        # "n" or "p" (bulk VSS or VDD)
    d: str
    g: str
    s: str
    size: str        # the key of the size set that gives its width
    role: str
    mirror: str = ""


TOPOLOGY: tuple[Row, ...] = (
    Row("MT", "n", "tail", "CLK", "VSS", "tail", "tail switch"),
    Row("M1", "n", "dp", "INP", "tail", "pair", "input pair", "M2"),
    Row("M2", "n", "dn", "INN", "tail", "pair", "input pair", "M1"),
    Row("M3", "n", "xp", "xn", "dp", "latch_n", "latch nmos", "M4"),
    Row("M4", "n", "xn", "xp", "dn", "latch_n", "latch nmos", "M3"),
    Row("M5", "p", "xp", "xn", "VDD", "latch_p", "latch pmos", "M6"),
    Row("M6", "p", "xn", "xp", "VDD", "latch_p", "latch pmos", "M5"),
    Row("M7", "p", "xp", "CLK", "VDD", "reset_x", "reset latch node", "M8"),
    Row("M8", "p", "xn", "CLK", "VDD", "reset_x", "reset latch node", "M7"),
    Row("M9", "p", "dp", "CLK", "VDD", "reset_d", "reset pair drain", "M10"),
    Row("M10", "p", "dn", "CLK", "VDD", "reset_d", "reset pair drain", "M9"),
    Row("M21", "p", "xn", "CLK", "xp", "equalizer", "equalize latch nodes"),
    Row("M11", "n", "OUTP", "xp", "VSS", "out_n", "output inverter", "M13"),
    Row("M12", "p", "OUTP", "xp", "VDD", "out_p", "output inverter", "M14"),
    Row("M13", "n", "OUTN", "xn", "VSS", "out_n", "output inverter", "M11"),
    Row("M14", "p", "OUTN", "xn", "VDD", "out_p", "output inverter", "M12"),
    Row("M15", "n", "rb", "OUTP", "VSS", "nor_n", "ready nor2"),
    Row("M16", "n", "rb", "OUTN", "VSS", "nor_n", "ready nor2"),
    Row("M17", "p", "rm", "OUTP", "VDD", "nor_p", "ready nor2"),
    Row("M18", "p", "rb", "OUTN", "rm", "nor_p", "ready nor2"),
    Row("M19", "n", "READY", "rb", "VSS", "ready_n", "ready inverter"),
    Row("M20", "p", "READY", "rb", "VDD", "ready_p", "ready inverter"),
)
SIZE_KEYS = tuple(dict.fromkeys(r.size for r in TOPOLOGY))
# internal nets (neither port nor supply): the layout names each with a text label
INTERNAL = tuple(dict.fromkeys(n for r in TOPOLOGY for n in (r.d, r.g, r.s) if n not in PORTS))


def devices(widths: dict[str, float], l: float) -> tuple[Mos, ...]:
    """The cell's devices: every row of TOPOLOGY with the width (um, one finger) of its size key, gate length l."""
    if set(widths) != set(SIZE_KEYS):
        raise DrsarError(f"StrongARM size set: keys {sorted(widths)}, expected {sorted(SIZE_KEYS)}")
    return tuple(Mos(r.name, r.kind, r.d, r.g, r.s, "VSS" if r.kind == "n" else "VDD", widths[r.size], l,
                     r.role, r.mirror) for r in TOPOLOGY)
