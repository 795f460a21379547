"""drsar energy-check: the DAC's switching charge per sample (drsar.system.energy) against an ngspice transient of
the same events (drsar requirements: each reported figure is compared with an independent simulation).

The circuit (templates/dac_energy.sp.j2). Both sides of the split DAC as ideal capacitors on ideal switches:
every bottom plate has one switch per source it can reach (a switched capacitor: its side's input, V_CM, V_REF,
GND; the termination: input, V_CM; C_P: V_CM, V_REF, GND), each top net one switch to V_CM. The sources are
ideal DC sources: V_REF, V_CM = V_REF / 2, GND (a 0 V source) and each side's input (V_CM + x/2, V_CM - x/2).
V_CM is one source; a 0 V sense source in each side's V_CM branch reads that side's share as well.

The events are written here from the switching the specification states, not taken from drsar.system.energy:
sample (the sampling plates on the input, C_P and the top nets on V_CM), hold (top switches open, the sampling
plates to V_CM, perturbation +1), the 13 switched decisions of D+, reset (the sampling plates to V_CM,
perturbation -1), the 13 switched decisions of D-. A +1 decision takes the positive side's capacitor to V_REF
and the negative side's to GND. A perturbation +1 adds W_P V_REF to the comparator input
(drsar.system.converter), which a +1 decision takes away, so C_P goes the other way: the positive side's to
GND, the negative side's to V_REF; and the reverse for -1. Two samples run back to back (same input and
decisions) and the second is measured, as energy.per_sample reports the second. Break before make: in each
event the switches that open start opening at the event's time, those that close start closing GAP later.

What the circuit needs to run in ngspice 45 (each found by running it while this was written):
  - RON = 10 ohm, not the 1e-3 ohm of the weights deck (drsar.system.proof, whose switches only open): with a
    closed switch of 3 ohm or less ngspice stops with "Timestep too small" at the first switch that closes. The
    charge a source delivers does not depend on RON once the transient has settled: the slowest settles within
    a small part of SLOT (a 1 ns slot gave the same charges within 1e-6; 30 ohm, not settled, moved Q_ref by 5e-5).
  - PIN_FF from each top net to ground. Between break and make, with the top switches open, a whole side floats
    (only the open switches' 1e-18 S tie it to anything) and ngspice stops with "Timestep too small" when the
    new switches close. The pin goes into the arrays both ngspice and the model are given (pinned()), so both
    see the same network; it moves the model's Q_ref by less than 2e-5 (reported: pin.model_q_ref_change_rel).
  - abstol 1e-9 A (the weights deck's options otherwise): the V_CM source's current is the small difference of
    two sides' currents of up to 0.1 A, and at abstol 1e-15 A or 1e-12 A ngspice stops with "Timestep too
    small" at the hold event, its trouble at the V_CM source's branch.
  The integration error left: with 13 printed digits ngspice's Q_ref was within 1.1e-5 of the model's at the
  five inputs at reltol 1e-6; at input 0 it was 5e-6 off at reltol 1e-6 and 5e-5 at reltol 1e-5, so ngspice
  moves toward the model as its tolerance tightens.

Charges delivered over the second sample: Q_ref, Q_cm (net), Q_gnd and each input's (i(V) is the current into a
source's + terminal, so a source delivers minus its integral). V_CM's sourced charge is the sum over the events
of the positive charge the V_CM source delivers in each event, each event's window integrated on its own; the
same sum taken side by side (each side's share clipped on its own) is reported as q_cm_sourced_by_side. Every
value is read strictly from the log (drsar.bench.run.parse_meas); each event's V_CM charge must equal its two
sides' shares, and the events must add up to the sample's V_CM charge, within the digits ngspice prints.

Judging: per input, Q_ref, V_CM's net charge and V_CM's sourced charge against energy.per_sample's for the same
input and decisions, and the charge balance (the sources' charges over the periodic sample add up to zero). The
error is (ngspice - model) / max(|model|, the input's model Q_ref): V_CM's charges vanish by symmetry on equal
sides, so they are judged on the sample's Q_ref, the figure the power row rests on. TOL = 1e-3: a factor of 2,
a swapped side or a swapped perturbation sign moves Q_ref by 3 % or more at the inputs of INPUTS
(tests/test_system_energy.py).

This check found an error of the model when it was written: energy.per_sample kept the positive part of each
side's V_CM delivery in each event on its own, about 0.5 to 0.8 of Q_ref, where the one V_CM source delivers
the sum of both sides', which on equal sides cancels in every event (ngspice: under 1e-9 of Q_ref). The model
now adds both sides of an event first. ngspice's side-by-side sum is still reported (diagnosis.
q_cm_sourced_by_side): it is what the earlier model gave, and not the V_CM source's charge.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from .. import netlist, tools
from ..bench.run import parse_meas
from ..paths import rel
from ..errors import DrsarError
from ..paths import repo_root, system_dir
from . import converter as cv, dac, energy, model
from .proof import ROFF, _farad, comparison_table, run_deck

COMMAND = "drsar energy-check"
TOL = 1e-3
CORNER = "tt"
INPUTS = (-0.99, -0.4, 0.002, 0.6, 0.99)     # differential input as a fraction of V_REF (full scale: +-1)
SLOT = 2e-9        # s, from one event to the next (every transient settles well within it: see above)
LEAD = 0.1e-9      # s, a window opens this long before its event (the previous event has settled by then)
GAP = 20e-12       # s, from the opening of the old switches to the closing of the new ones
EDGE = 5e-12       # s, every control ramp
TSTEP = 10e-12
RON = 10.0         # ohm, a closed switch (see the module text)
OPTIONS = "reltol=1e-6 abstol=1e-9 vntol=1e-9 chgtol=1e-20"
PIN_FF = 0.1       # fF, the least capacitance from each top net to ground (see the module text)
SIDES = ({"tag": "p", "name": "positive", "sign": +1, "up": "ref", "down": "gnd"},
         {"tag": "n", "name": "negative", "sign": -1, "up": "gnd", "down": "ref"})
SOURCES = ("in", "cm", "ref", "gnd")
# ngspice prints a .meas result with 6 or 7 significant digits: sums of printed values agree within a few units
# of the last digit of the largest term
DIGITS_REL = 1e-5
ITEMS = ("q_ref", "q_cm_net", "q_cm_sourced")


# --------------------------------------------------------------------------------------------- the events
def _decisions(d, n: int, what: str) -> list[int]:
    d = [int(v) for v in d]
    if len(d) not in (n, n + 1) or any(v not in (-1, 1) for v in d):
        raise DrsarError(f"{what}: {n} switched decisions of +1 or -1 expected (a 14th is allowed and switches "
                         f"nothing), got {len(d)}")
    return d[:n]


def sample_events(arr: dac.Array, dp, dm) -> list[dict]:
    """The events of one sample with ODC: each {"label", "top" (top switches closed), "p", "n"} where p and n
    map every capacitor of that side to the source its bottom plate is on after the event."""
    order = list(arr.switch_order)
    dp, dm = (_decisions(d, len(order), f"decisions {w}") for d, w in ((dp, "D+"), (dm, "D-")))
    sampling = [c for c in arr.array_caps if c != "C_P"]
    ev = [{"label": "sample", "top": True,
           **{s["tag"]: {**{c: "in" for c in sampling}, "C_P": "cm"} for s in SIDES}}]
    for p, D, name in ((+1, dp, "D+"), (-1, dm, "D-")):
        # perturbation +1 raises the comparator input, a +1 decision lowers it: C_P goes "down" for +1
        ev.append({"label": "hold, perturbation +1" if p > 0 else "reset, perturbation -1", "top": False,
                   **{s["tag"]: {**{c: "cm" for c in sampling}, "C_P": s["down" if p > 0 else "up"]}
                      for s in SIDES}})
        for k, (cap, d) in enumerate(zip(order, D)):
            prev = ev[-1]
            ev.append({"label": f"{name} decision {k + 1} = {d:+d}: {cap}", "top": False,
                       **{s["tag"]: {**prev[s["tag"]], cap: s["up" if d > 0 else "down"]} for s in SIDES}})
    return ev


def reach(arr: dac.Array, name: str) -> tuple[str, ...]:
    """The sources a bottom plate has a switch to."""
    if name == "C_P":
        return ("cm", "ref", "gnd")
    if name == arr.termination:
        return ("in", "cm")
    return SOURCES


def _pwl(closed: list[bool]) -> str:
    """A switch's control: closed[0] at t = 0, closed[j] after event j (at j SLOT); opening at the event's time,
    closing GAP later."""
    fmt = netlist.fmt
    pts = [(0.0, 1.0 if closed[0] else 0.0)]
    for j in range(1, len(closed)):
        t = j * SLOT
        if closed[j - 1] and not closed[j]:
            pts += [(t, 1.0), (t + EDGE, 0.0)]
        elif closed[j] and not closed[j - 1]:
            pts += [(t + GAP, 0.0), (t + GAP + EDGE, 1.0)]
    return " ".join(f"{fmt(a)} {fmt(b)}" for a, b in pts)


def plan(arr_pos: dac.Array, arr_neg: dac.Array, x: float, dp, dm, vref: float) -> dict:
    """Everything the deck needs: two samples of events, every switch's control, the measurement windows."""
    one = sample_events(arr_pos, dp, dm)
    events = one + one
    start = {s["tag"]: {c: "cm" for c in arr_pos.array_caps} for s in SIDES}
    states = [{"top": True, **start}] + events
    vcm = vref / 2
    sides = []
    for s, arr in zip(SIDES, (arr_pos, arr_neg)):
        node = {"in": f"in_{s['tag']}", "cm": f"cm_{s['tag']}", "ref": "ref", "gnd": "gnd_src"}
        caps = []
        for name in arr.array_caps:
            sw = [{"src": src, "node": node[src], "pwl": _pwl([st[s["tag"]][name] == src for st in states])}
                  for src in reach(arr, name)]
            caps.append({"name": name, "id": name.lower().removeprefix("c_"), "value": _farad(arr.caps[name]),
                         "net": "msb" if arr.net(name) == dac.MSB else "lsb", "switches": sw})
        par = {k: (_farad(v) if v else None) for k, v in arr.par.items()}
        sides.append({**s, "vin": format(vcm + s["sign"] * x / 2, ".17g"), "caps": caps,
                      "cb": _farad(arr.caps["C_B"]), "par": par})
    n1 = len(one)
    fmt = netlist.fmt
    opens = lambda j: fmt(j * SLOT - LEAD)     # event j's window opens LEAD before it, all settled
    windows = [{"index": j, "label": events[j - 1]["label"], "t_from": opens(j), "t_to": opens(j + 1)}
               for j in range(n1 + 1, 2 * n1 + 1)]
    return {"sides": sides, "top_pwl": _pwl([st["top"] for st in states]), "windows": windows,
            "nevents": len(events), "vref": format(vref, ".17g"), "vcm": format(vcm, ".17g"),
            "x": format(x, ".17g"), "t_from": opens(n1 + 1), "t_to": opens(2 * n1 + 1),
            "tstop": fmt((2 * n1 + 1) * SLOT)}


def render(p: dict) -> str:
    fmt = netlist.fmt
    return netlist.env().get_template("dac_energy.sp.j2").render(
        **p, ron=fmt(RON), roff=fmt(ROFF), options=OPTIONS, slot=fmt(SLOT), gap=fmt(GAP), tstep=fmt(TSTEP))


# --------------------------------------------------------------------------------------------- reading
def _agree(total: float, parts: list[float], scale: float) -> bool:
    """A printed total against the sum of printed parts, within the printed digits of the parts and of `scale`
    (the charge V_CM moves to and from the sides: what a near-zero total is the small difference of)."""
    return abs(total - sum(parts)) <= DIGITS_REL * (abs(total) + sum(abs(v) for v in parts) + scale)


def parse(log: str, p: dict, where: str = "ngspice log") -> dict:
    """The charges (C) each source delivers over the second sample, and V_CM's event by event; DrsarError on a
    missing, failed, repeated or unparsable measurement, or on event charges that do not add up."""
    tags = [s["tag"] for s in p["sides"]]
    idx = [w["index"] for w in p["windows"]]
    names = ["qi_ref", "qi_cm", "qi_gnd"] + [f"qi_in_{t}" for t in tags]
    names += [n for j in idx for n in [f"qi_cm_{j}"] + [f"qi_cm_{t}_{j}" for t in tags]]
    m = parse_meas(log, names, where)
    # i(V) runs into the + terminal: a source delivers -integ i(V); Vsense_x has its + terminal on V_CM's side
    cm_event = [-m[f"qi_cm_{j}"] for j in idx]
    cm_side = {t: [m[f"qi_cm_{t}_{j}"] for j in idx] for t in tags}
    for k, j in enumerate(idx):
        if not _agree(cm_event[k], [cm_side[t][k] for t in tags], 0.0):
            raise DrsarError(f"{where}: V_CM's charge in event {j} ({cm_event[k]:.6e} C) is not the sum of its sides' "
                             f"({', '.join(f'{cm_side[t][k]:.6e}' for t in tags)})")
    q_cm = -m["qi_cm"]
    traffic = sum(abs(v) for t in tags for v in cm_side[t])
    if not _agree(q_cm, cm_event, traffic):
        raise DrsarError(f"{where}: V_CM's charge over the sample ({q_cm:.6e} C) is not the sum of its events' "
                         f"({sum(cm_event):.6e} C)")
    q = {"ref": -m["qi_ref"], "cm": q_cm, "gnd": -m["qi_gnd"], **{f"in_{t}": -m[f"qi_in_{t}"] for t in tags}}
    return {"q": q, "q_ref": q["ref"], "q_cm_net": q_cm,
            "q_cm_sourced": sum(max(v, 0.0) for v in cm_event),
            "q_cm_sourced_by_side": sum(max(v, 0.0) for t in tags for v in cm_side[t]),
            "balance": sum(q.values()), "cm_events": cm_event, "cm_events_by_side": cm_side,
            "events": [w["label"] for w in p["windows"]]}


def run(arr_pos: dac.Array, arr_neg: dac.Array, x: float, dp: list[int], dm: list[int], vref: float,
        folder: Path) -> dict:
    """One input x (differential, V) with its decisions D+ and D-: render the deck, run ngspice in `folder`, and
    return the charges of parse() with V times Q per source, the deck's path and sha256."""
    p = plan(arr_pos, arr_neg, x, dp, dm, vref)
    log, deck, sha = run_deck(folder, render(p))
    out = parse(log, p, rel(Path(folder) / "ngspice.log"))
    vcm = vref / 2
    level = {"ref": vref, "cm": vcm, "gnd": 0.0, "in_p": vcm + x / 2, "in_n": vcm - x / 2}
    out["energy"] = {k: level[k] * v for k, v in out["q"].items()}
    out["e_ref"], out["e_cm_net"] = out["energy"]["ref"], out["energy"]["cm"]
    out["e_cm_sourced"] = vcm * out["q_cm_sourced"]
    out["deck"], out["deck_sha256"] = deck, sha
    return out


# --------------------------------------------------------------------------------------------- judging
def compare(model_q: dict[str, float], spice_q: dict[str, float], scale: dict[str, float], tol: float = TOL) -> dict:
    """Per item: model, ngspice, error (ngspice - model) / max(|model|, scale), pass. The verdict is "pass" only
    when there are items, both sides name the same ones and every |error| is within tol; worst is the item of
    greatest |error|."""
    items = {}
    for name in list(model_q) + [n for n in spice_q if n not in model_q]:
        m, s = (None if d.get(name) is None else float(d[name]) for d in (model_q, spice_q))
        err = None
        if m is not None and s is not None and math.isfinite(m) and math.isfinite(s):
            ref = max(abs(m), float(scale.get(name, 0.0)))
            err = (s - m) / ref if ref > 0 and math.isfinite(ref) else None
        items[name] = {"model": m, "ngspice": s, "rel_error": err, "pass": err is not None and abs(err) <= tol}
    rated = {n: abs(i["rel_error"]) for n, i in items.items() if i["rel_error"] is not None}
    worst = max(rated, key=lambda n: rated[n]) if rated else None
    ok = bool(items) and all(i["pass"] for i in items.values())
    return {"items": items, "missing_in_ngspice": [n for n in model_q if n not in spice_q],
            "missing_in_model": [n for n in spice_q if n not in model_q], "tolerance_rel": tol, "worst": worst,
            "max_rel_error": rated[worst] if worst else None, "verdict": "pass" if ok else "fail"}


def _items(name: str, values) -> dict[str, float]:
    return {f"{name}[{i}]": float(v) for i, v in enumerate(values)}


def judge(model_res: dict, runs: list[dict], tol: float = TOL) -> dict:
    """Per input: Q_ref, V_CM's net and sourced charge (model against ngspice) and the charge balance (zero
    against ngspice), each item judged on the greater of its own size and the input's model Q_ref; the verdict
    and the worst item over the parts. "diagnosis" (not judged) sets the model's V_CM sourced charge against
    ngspice's taken side by side."""
    scale = {f"{k}[{i}]": abs(float(q)) for k in ITEMS + ("balance",) for i, q in enumerate(model_res["q_ref"])}
    parts = {k: compare(_items(k, model_res[k]), _items(k, [r[k] for r in runs]), scale, tol) for k in ITEMS}
    parts["balance"] = compare(_items("balance", [0.0] * len(runs)), _items("balance", [r["balance"] for r in runs]),
                               scale, tol)
    rated = {k: p["max_rel_error"] for k, p in parts.items() if p["max_rel_error"] is not None}
    worst = max(rated, key=lambda k: rated[k]) if rated else None
    ok = all(p["verdict"] == "pass" for p in parts.values())
    by_side = compare(_items("q_cm_sourced", model_res["q_cm_sourced"]),
                      _items("q_cm_sourced", [r["q_cm_sourced_by_side"] for r in runs]), scale, tol)
    return {"parts": parts, "worst": f"{worst}:{parts[worst]['worst']}" if worst else None,
            "max_rel_error": rated[worst] if worst else None, "tolerance_rel": tol,
            "verdict": "pass" if ok else "fail", "diagnosis": {"q_cm_sourced_by_side": by_side}}


def pinned(arr: dac.Array) -> dac.Array:
    """The array with at least PIN_FF from each top net to ground."""
    return arr.with_parasitics(top_msb=max(arr.par["top_msb"], PIN_FF), top_lsb=max(arr.par["top_lsb"], PIN_FF))


def decisions(spec: dict, inputs=INPUTS) -> dict:
    """The tt corner's nominal die (and its arrays pinned), the inputs (V) and their decisions (noise off, no
    comparator offset)."""
    st = model.settings(spec, noise=np.zeros(len(spec["comparators"])), with_kit=False)
    corner = next((c for c in st.corners if c.name == CORNER), None)
    if corner is None:
        raise DrsarError(f"spec: the sign-off corners have no '{CORNER}'")
    die = model.die_at(st.nominal, st.nominal, corner)
    zero = np.zeros(len(st.comp_names))
    comps = cv.Comparators(st.comp_names, zero, zero, st.of_step)
    rng = np.random.default_rng(0)
    x = np.asarray(inputs, dtype=float) * corner.vref
    Dp, Dm = cv.odc_pair(cv.sample(x, die, rng, False), die, comps, rng, False)
    return {"die": die, "pos": pinned(die.pos), "neg": pinned(die.neg), "vref": corner.vref, "x": x,
            "Dp": Dp, "Dm": Dm}


def check(spec: dict, folder_root: Path, inputs=INPUTS, tol: float = TOL) -> dict:
    """ngspice against energy.per_sample for each input (one run folder each under folder_root)."""
    d = decisions(spec, inputs)
    x = d["x"]
    model_res = energy.per_sample(d["pos"], d["neg"], x, d["Dp"], d["Dm"], d["vref"])
    bare = energy.per_sample(d["die"].pos, d["die"].neg, x, d["Dp"], d["Dm"], d["vref"])
    runs = [run(d["pos"], d["neg"], float(x[i]), d["Dp"][i].tolist(), d["Dm"][i].tolist(), d["vref"],
                Path(folder_root) / f"x{i}") for i in range(len(x))]
    res = judge(model_res, runs, tol)
    keep = ("q", "energy", "q_ref", "q_cm_net", "q_cm_sourced", "q_cm_sourced_by_side", "e_cm_sourced", "balance",
            "cm_events", "cm_events_by_side")
    res["inputs"] = [{"index": i, "x_V": float(x[i]), "x_rel": float(inputs[i]), "Dp": d["Dp"][i].tolist(),
                      "Dm": d["Dm"][i].tolist(), "deck": rel(r["deck"]), "deck_sha256": r["deck_sha256"],
                      "ngspice": {k: r[k] for k in keep}} for i, r in enumerate(runs)]
    res["events"] = runs[0]["events"] if runs else []
    res["corner"], res["vref"] = CORNER, d["vref"]
    res["pin"] = {"top_fF": PIN_FF,
                  "model_q_ref_change_rel": float(np.max(np.abs(model_res["q_ref"] / bare["q_ref"] - 1)))}
    return res


# --------------------------------------------------------------------------------------------- the command
def _table(res: dict) -> str:
    return comparison_table(list(res["parts"].values()), 18, 6, "error")


def main(spec: dict, outdir: Path | None = None) -> int:
    """Run the check; write <outdir>/energy_check.json (default build/system); 0 on pass, 1 on fail."""
    tools.require("ngspice")
    outdir = Path(outdir) if outdir else system_dir()
    res = check(spec, outdir / "energy_check")
    data = {"command": COMMAND, "commit": tools.git_commit(repo_root()),
            "deck_sha256": {f"x{i['index']}": i["deck_sha256"] for i in res["inputs"]},
            "bench": {"ron": RON, "roff": ROFF, "options": OPTIONS, "tstep": TSTEP, "slot": SLOT, "gap": GAP,
                      "edge": EDGE, "lead": LEAD,
                      "error": "(ngspice - model) / max(|model|, the input's model Q_ref)"},
            **res}
    outdir.mkdir(parents=True, exist_ok=True)
    path = outdir / "energy_check.json"
    path.write_text(json.dumps(data, indent=2) + "\n")
    print(_table(res))
    worst = "-" if res["max_rel_error"] is None else f"{res['max_rel_error']:.2e}"
    print(f"max relative error {worst} ({res['worst']}), tolerance {res['tolerance_rel']:g}: {res['verdict']}")
    print(rel(path))
    return 0 if res["verdict"] == "pass" else 1
