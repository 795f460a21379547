"""comp4: the StrongARM comparator that resolves bits 8-13 (Nunes Section II-C, Table I, Comp. 4).

Port order: VDD VSS CLK INP INN OUTP OUTN READY. OUTP is high when INP > INN. READY = OUTP or OUTN: it rises when
a decision is out and falls once the outputs have been reset.

Circuit: the StrongARM topology of drsar.cells.strongarm (one table for every comparator; this module gives only
the size set): tail switch MT (CLK); input pair M1/M2; latch NMOS M3/M4 and PMOS M5/M6 on xp/xn; a reset PMOS
(gate CLK, to VDD) on each node of the specification's [cells.comp4.reset]: M7/M8 on xp/xn and M9/M10 on the
pair's drains dp/dn; the equalizer M21 (PMOS, gate CLK) between xp and xn; output inverters M11-M14; READY from
the outputs only: NOR2 M15-M18 (rb) and the inverter M19/M20.

Why this circuit (each choice from scratch transient runs of this netlist and of its C-only Magic extraction,
ngspice 45, the bench conditions of [cells.comp4.conditions] and the back-to-back run of
[cells.comp4.back_to_back]):
- dp/dn reset PMOS: without them dp/dn only reach VDD - Vth through M3/M4, so the specification's reset level
  (VDD, within 10 %) is never reached.
- READY without CLK: a NOR2 of OUTP and OUTN and an inverter, so READY falls only after an output has fallen
  through the NOR's threshold, itself after its latch node has been reset; in every run READY's 50 % crossing
  was the last part of t_reset. On a decision the NOR pulls rb down through one NMOS, not two in series.
- the equalizer: in schematic runs with lumped wiring capacitance, 0.42-0.64 um reset devices without it left a
  6-21 mV xp-xn difference at the next CLK rise at ss (the slow end of the reset and the falling output's Miller
  kick onto its latch node) and the back-to-back run failed (each 1 mV decision after one of the other sign); a
  0.42 um equalizer removed those failures at less CLK charge than reset devices wide enough to do the same.
  After extraction, 0.42 um reset devices and equalizer still failed at ss; 0.6 um ones with the faster
  decision below pass.
- sizes: the decision time at ss and the reset time at ss after extraction set the widths (a 2.5 um pair and a
  1.5 um tail for the decision, 0.8 um output NMOS and 0.84 um NOR PMOS for the reset); the reset devices and the
  latch PMOS share one diffusion per half in the layout, so they have one width (0.6 um).
- energy: it is the figure this design misses after extraction. The schematic at ff measured 138.4 fJ (limit
  140 fJ), the extracted netlist at ff 184.5 fJ. Smaller devices lower it only a little: the smallest set tried
  (sizes changed in the extracted netlist of an earlier draw of this layout: 0.42-0.5 um output, NOR, latch,
  reset and equalizer devices, a 1.5 um pair, a 0.8 um tail) still measured 140.5 fJ at ff, with a 1.19 ns
  decision at ss. What the layout adds (about 2.8 fF on CLK, 2.3 fF on each latch node, 1.1 fF on each of dp
  and dn, 1.2 fF on each output) and the output inverters' crowbar current while xp and xn fall together are
  most of the excess.

Scratch figures of these sizes (tt / ss / ff; +-1 mV, the worse sign):
  schematic  energy 116.9 / 96.6 / 138.4 fJ, t_decision 444 / 645 / 315 ps, t_reset 161 / 239 / 113 ps
  extracted  energy 153.5 / 125.2 / 184.5 fJ, t_decision 596 / 875 / 422 ps, t_reset 194 / 287 / 138 ps
  back-to-back run: no wrong decision at any corner in either view; the extracted netlist's systematic offset
  lay between +0.1 and +0.25 mV at every corner.

Offset trim (not built yet; the same for all four comparators): it loads dp and dn; its devices become further rows of the
topology table with their own size keys, placed by the layout beyond the output inverters (see
drsar.layout.strongarm).
"""
from __future__ import annotations

from . import strongarm

NAME = "comp4"
PORTS = strongarm.PORTS
L = 0.15
# um, one finger each; the keys are the topology's size keys
WIDTHS = {
    "tail": 1.5, "pair": 2.5, "latch_n": 0.84, "latch_p": 0.6, "reset_x": 0.6, "reset_d": 0.6,
    "equalizer": 0.6, "out_n": 0.8, "out_p": 0.8, "nor_n": 0.42, "nor_p": 0.84, "ready_n": 0.42, "ready_p": 0.42,
}
DEVICES = strongarm.devices(WIDTHS, L)
