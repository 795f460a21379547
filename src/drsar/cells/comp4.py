"""comp4: the StrongARM comparator that resolves bits 8-13 (Nunes Section II-C, Table I, Comp. 4).

Port order: VDD VSS CLK INP INN OUTP OUTN READY. OUTP is high when INP > INN. READY = CLK and (OUTP or OUTN): it rises when
a decision is out (CLK high) and falls on reset (CLK low).

Circuit: tail switch MT (CLK); input pair M1/M2; cross-coupled NMOS M3/M4 and PMOS M5/M6 on the latch nodes
xp/xn; reset PMOS M7/M8 on the latch nodes; output inverters M11-M14
(OUTP = not xp: xp is the node that falls first when INP > INN); READY = not rb with
rb = OAI21((OUTP or OUTN) and CLK) (M15-M20) and the inverter M21/M22. CLK enters the READY gate directly, so
READY falls two gate delays after CLK falls, without waiting for the latch nodes to reset.
The input-pair drains dp/dn have no reset PMOS of their own (names M9/M10 are not used): they precharge to
VDD - Vth through M3/M4 while the latch nodes are held at VDD. Left out, they saved about 11 fJ per comparison at
ff in a sizing run with the layout's capacitance lumped on each net, and shortened the decision. In that sizing
run (an earlier sizing, tt, not a product bench) three -50 mV decisions followed by +30 uV and by -30 uV were
each resolved correctly: no decision memory showed at the specification's 2 ns reset phase.
The sizes were chosen by transient runs at tt, ss and ff to keep the decision and reset times under the
specification's limits with room for layout parasitics, at an energy under its limit (see docs/comp4.md for
the figures and the run that made them).
"""
from __future__ import annotations

from .device import Mos

NAME = "comp4"
PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN", "READY")
L = 0.15

DEVICES: tuple[Mos, ...] = (
    Mos("MT", "n", "tail", "CLK", "VSS", "VSS", 1.2, L, "tail"),
    Mos("M1", "n", "dp", "INP", "tail", "VSS", 1.5, L, "input pair", "M2"),
    Mos("M2", "n", "dn", "INN", "tail", "VSS", 1.5, L, "input pair", "M1"),
    Mos("M3", "n", "xp", "xn", "dp", "VSS", 0.64, L, "latch nmos", "M4"),
    Mos("M4", "n", "xn", "xp", "dn", "VSS", 0.64, L, "latch nmos", "M3"),
    Mos("M5", "p", "xp", "xn", "VDD", "VDD", 0.42, L, "latch pmos", "M6"),
    Mos("M6", "p", "xn", "xp", "VDD", "VDD", 0.42, L, "latch pmos", "M5"),
    Mos("M7", "p", "xp", "CLK", "VDD", "VDD", 0.42, L, "reset latch node", "M8"),
    Mos("M8", "p", "xn", "CLK", "VDD", "VDD", 0.42, L, "reset latch node", "M7"),
    Mos("M11", "n", "OUTP", "xp", "VSS", "VSS", 0.42, L, "output inverter", "M13"),
    Mos("M12", "p", "OUTP", "xp", "VDD", "VDD", 0.5, L, "output inverter", "M14"),
    Mos("M13", "n", "OUTN", "xn", "VSS", "VSS", 0.42, L, "output inverter", "M11"),
    Mos("M14", "p", "OUTN", "xn", "VDD", "VDD", 0.5, L, "output inverter", "M12"),
    Mos("M15", "n", "rb", "OUTP", "ro", "VSS", 0.5, L, "ready oai21"),
    Mos("M16", "n", "rb", "OUTN", "ro", "VSS", 0.5, L, "ready oai21"),
    Mos("M17", "n", "ro", "CLK", "VSS", "VSS", 0.5, L, "ready oai21"),
    Mos("M18", "p", "rm", "OUTP", "VDD", "VDD", 0.42, L, "ready oai21"),
    Mos("M19", "p", "rb", "OUTN", "rm", "VDD", 0.42, L, "ready oai21"),
    Mos("M20", "p", "rb", "CLK", "VDD", "VDD", 0.42, L, "ready oai21"),
    Mos("M21", "n", "READY", "rb", "VSS", "VSS", 0.42, L, "ready inverter"),
    Mos("M22", "p", "READY", "rb", "VDD", "VDD", 0.5, L, "ready inverter"),
)
