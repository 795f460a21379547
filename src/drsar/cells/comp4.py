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
  After extraction, 0.42 um reset devices and equalizer still failed at ss; 0.5 um reset devices and a 0.6 um
  equalizer pass.
- sizes: the decision time at ss and the reset time at ss after extraction set the widths (a 2.5 um pair and a
  1.5 um tail for the decision; 0.84 um NOR PMOS and 0.9 um output NMOS for the reset, whose last part is READY);
  the reset devices and the latch PMOS share one diffusion per half in the layout, so they have one width
  (0.5 um). The output inverters are skewed toward a low threshold (0.9 um NMOS, 0.6 um PMOS): an output falls
  earlier in its latch node's reset, the losing output rises less while xp and xn fall together, and xp and xn
  carry less gate; the decision time pays for it (the output rises later).
- energy: it is the figure this design misses after extraction (limit 140 fJ at every corner; ff binds).
  Second round (scratch runs of C-only extractions of this layout, ngspice 45, ss std and back-to-back runs and
  the ff std run; energy at ff, decision and reset time at ss):
    previous sizes (0.84 latch NMOS, 0.6 latch PMOS / reset, 0.8 / 0.8 output inverter): 184.5 fJ, 875 ps, 287 ps
    where it goes (that netlist, ff, +1 mV, per VDD device or the CLK source): winning output PMOS 39 fJ, losing
    output PMOS 8, latch PMOS restoring the losing node 23 + 3, dp / dn reset 17 + 17, xp / xn reset 18 + 5,
    NOR pull-up 16, READY 4, CLK source 35.
    the same netlist with every extracted wiring capacitor removed: 134.5 fJ, 620 ps, 226 ps; with them halved:
    159.4 fJ; without the CLK wiring capacitors alone 167.3 fJ; without the xp/xn ones (but those to CLK)
    163.7 fJ, 684 ps; without the xp-xn capacitor alone 177.2 fJ, 793 ps. Wiring is about 50 fJ of the 184.5.
    sizes alone (each changed in that extracted netlist): a 2.0 um pair and 1.2 um tail 181.1 fJ, 971 ps; a
    1.5 um pair and 1.0 um tail 180.1 fJ, 1119 ps; 0.42 um latch PMOS, reset devices and equalizer 176.5 fJ,
    327 ps reset and 5 wrong back-to-back decisions; 0.6 um NOR PMOS 181.9 fJ, 314 ps reset.
    layout, previous sizes: a wider li1 track pitch for the latch nodes (0.51, 0.68 um) raised the energy
    (185.9, 187.7 fJ): the xp-xn capacitance is not mainly the two tracks. Without the met1 hood over the
    crossing: 177.1 fJ, 790 ps, but the systematic offset went to about -2.6 mV (CLK couples 0.26 fF to xn,
    0.16 fF to xp) and the back-to-back run at ss had 4 wrong decisions; a met1 column on xp's equalizer
    contact brought it to about -0.9 mV (and 193.1 fJ, 1063 ps: the -1 mV decision slowed); wider columns did
    not move it. Not kept.
    layout, these sizes: the CLK risers moved out from x = 1.125 um to 1.3 and 1.45 um, or the CLK contacts in
    to 0.4 um: within 0.6 fJ of the unchanged layout. The CLK risers and their contact pads carry most of
    CLK's coupling to dp, dn, xp and xn (an extraction without CLK's met1 and mcon shapes: 0.017 instead of
    0.187 fF to dp, 0.08 instead of 0.24 fF to xp); the risers in met2 at x = 1.4, 1.9 or 2.2 um instead
    (via1 at both ends) lowered the coupling to xp and xn to 0.14 fF but not the energy (175.0 to 175.4 fJ,
    decision 988 to 993 ps at ss). Not kept.
    sized layouts (each drawn, checked and extracted): 26 size sets between 169.4 and 181.1 fJ; the six below
    172 fJ each had the reset above 300 ps or the decision above 960 ps at ss (two more sets, a 0.6 um READY
    NMOS and a 0.6 um latch NMOS with 0.5 um latch PMOS, failed the layout rule check). These sizes: 173.9 fJ
    (extracted ff, drsar bench). What is left is mostly wiring capacitance (extracted: CLK 2.7 fF, of which
    0.86 fF to xp, xn, dp and dn, the costliest part since those nodes fall while CLK is high; xp and xn 2.2 fF
    each, dp and dn 1.0 fF, each output 1.2 fF) and the device capacitance of dp, dn, xp and xn. The
    extracted netlist of these sizes with every wiring capacitor halved: 150.0 fJ, 795 ps, 255 ps; halved and
    resized to a 2.0 um pair, 1.2 um tail, 0.42 um latch PMOS and reset devices, 0.5 um equalizer, 0.7 um NOR
    PMOS: 140.0 fJ, 865 ps, 278 ps (no wrong back-to-back decision at ss); without any wiring capacitor:
    126.2 fJ. Reaching 140 fJ needs a floorplan with about half this wiring as well as smaller devices.
  Third round (a new floorplan; scratch runs as above on drawn, checked and extracted layouts): the cost of each
    group of wiring capacitance (each group removed from the extracted netlist resized to the sizes above, ff,
    fJ per fF): xp-xn 10.8, CLK to xp/xn/dp/dn 9.9, xp/xn to the outputs 9.5, CLK to the outputs 6.5, xp/xn to
    dp/dn 5.6, the READY logic's nets 4.4, xp/xn to the rails 3.9, CLK to the rails 3.9, the outputs to the
    rails 2.4, dp/dn to the others 1.4: spread over every group, about 45 fJ in all (48 fJ measured); no one
    structure is a large lever. Those sizes drawn in this floorplan: 163.7 fJ but a 1036 ps decision at ss. A
    CLK route outside the core (one met1/met2 route along the left edge): CLK's coupling to xp, xn, dp and dn
    fell from 0.84 to 0.32 fF, its coupling to VSS rose from 0.82 to 1.25 fF, and the route broke the symmetry
    (0.077 fF to dp, 0.026 fF to dn): every +1 mV decision went wrong at every corner. A mirrored pair of outer
    routes: symmetric, but 2.09 fF to VSS, more cost than today's. An outer riser with a full-width met2 bar at
    the CLK contacts: no gain. Without the equalizer: 167.4 fJ and 5 wrong back-to-back decisions at tt and ss
    (also with 0.6 um reset devices). Size sets in this floorplan: 171.0 fJ at 992 ps; 169.2 fJ at 982 ps and
    295 ps reset; every gain came out of the timing margins. The extracted netlist with every wiring capacitor
    scaled by 0.5 and a smaller set (1.6 um pair, 1.0 um tail, 0.6 um latch NMOS, 0.42 um latch PMOS, reset
    devices and equalizer, 0.8 um output NMOS, 0.6 um NOR PMOS): 131.9 fJ, 937 ps, 291 ps; by 0.6: 136.9 fJ,
    976 ps, 299 ps. A floorplan that meets the limit needs about half the weighted wiring cost, a shorter CLK
    path to MT and a shorter crossing, all mirror-symmetric (an asymmetry near the core gives offsets above
    1 mV and back-to-back errors); none was drawn that does. The energy stays on the unmet list.

Figures of these sizes (drsar bench; tt / ss / ff; +-1 mV, the worse sign):
  schematic  energy 110.0 / 91.2 / 129.7 fJ, t_decision 460 / 678 / 320 ps, t_reset 159 / 236 / 112 ps
  extracted  energy 145.1 / 118.6 / 173.9 fJ, t_decision 630 / 942 / 436 ps, t_reset 194 / 286 / 137 ps
  READY is the last part of t_reset in every run; back-to-back run: no wrong decision at any corner in either
  view.
  offset before trim (drsar bench --mc 30 --seed 11, schematic, tt): mean -0.05 mV, sigma 14.3 mV (95 % interval
  11.4 to 19.3 mV; limit 46.1 mV).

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
    "tail": 1.5, "pair": 2.5, "latch_n": 0.7, "latch_p": 0.5, "reset_x": 0.5, "reset_d": 0.5,
    "equalizer": 0.6, "out_n": 0.9, "out_p": 0.6, "nor_n": 0.42, "nor_p": 0.84, "ready_n": 0.42, "ready_p": 0.42,
}
DEVICES = strongarm.devices(WIDTHS, L)
