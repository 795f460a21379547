"""drsar weights: the DAC's weights against an ngspice charge-redistribution run that steps one bit at a time
(drsar requirements, how it is proved), here on the capacitors the specification plans.

One side of the split DAC is written as ideal capacitors and ideal sources (templates/dac_steps.sp.j2): both
top-plate nets are held at 0 V while every sampling plate (all array capacitors but C_P) sits at VS; the
hold switches open; the sampling plates return to 0 V, which leaves the MSB net at -G VS (G, the input gain);
then one plate at a time, in [dac.switching].switch_order, then C_P, then the termination, steps from 0 V to
VREF and stays. The MSB net's move at each step over VREF is that capacitor's weight. ngspice computes each
weight and the gain as a `.meas ... param`; both are read from the log strictly, and each is checked against
the two `find` values it was made from, within the digits ngspice prints.

Accuracy. The network is linear and its nets float between the steps, so ngspice's solution is the charge
balance itself: with ROFF = 1e18 ohm, the weights printed to 13 digits (NGSPICE_MEAS_PRECISION=12) agree with
drsar.system.dac within 1e-10 for any reltol from 1e-3 to 1e-9 (abstol 1e-18 stops the run: "timestep too
small" on a source current). What remains is the open switches' leak: over one step's 10 ns a net of a few pF
at about 1 V moves by V dt / (ROFF C), which at ROFF = 1e15 ohm is 4e-9 of the smallest step (2.7e-4 x 1.8 V) and at
1e18 ohm a thousand times less. What bounds the figure read is ngspice's printing of a `.meas` param: 6
significant digits by default (at most 5e-6 relative); tests/test_system_weights.py reads one run with 13.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
from pathlib import Path

from .. import netlist, tools
from ..bench.run import ngspice, parse_meas
from ..paths import rel
from ..errors import DrsarError
from ..paths import repo_root, system_dir
from . import dac

COMMAND = "drsar weights"
PROOF = "weights_vs_charge_redistribution"
VS = 0.9           # V, the sampled input (distinct from VREF: a weight divided by the wrong one shows)
VREF = 1.8         # V, each bottom plate's step
RON = 1e-3         # ohm, the hold switches closed
ROFF = 1e18        # ohm, the hold switches open
EDGE = 1e-9        # s, every ramp
SLOT = 10e-9       # s, from one event to the next; the MSB net is read mid-slot, settled
OPTIONS = "reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-20"
TSTEP = 0.5e-9
# ngspice prints a .meas find with 7 significant digits and a param with 6 (its default): a param and the
# difference of the two finds it was made from agree within two units of those last digits.
FIND_DIGITS_REL = 1e-6
PARAM_DIGITS_REL = 1e-5
HELD = "v_held"


# --------------------------------------------------------------------------------------------- the deck
def sequence(arr: dac.Array) -> list[str]:
    """The order the plates step in: the switched capacitors largest first, then C_P, then the termination."""
    return list(arr.switch_order) + ["C_P", arr.termination]


def _farad(c_ff: float) -> str:
    """A capacitance in fF as SPICE farads, with every digit of the double (no rounding of the plan)."""
    return format(c_ff * 1e-15, ".17g")


def plan(arr: dac.Array) -> list[dict]:
    """One entry per stepped capacitor: its names in the deck, its stimulus times and its measurements."""
    fmt = netlist.fmt
    t_return = 2 * SLOT
    out, before = [], HELD
    for j, name in enumerate(sequence(arr)):
        cid = name.lower().removeprefix("c_")
        t = (4 + j) * SLOT
        sampling = name != "C_P"
        pts = [(0, VS), (t_return, VS), (t_return + EDGE, 0)] if sampling else [(0, 0)]
        pts += [(t, 0), (t + EDGE, VREF)]
        out.append({"name": name, "id": cid, "net": "msb" if arr.net(name) == dac.MSB else "lsb",
                    "value": _farad(arr.caps[name]), "sampling": sampling, "t_step": fmt(t),
                    "t_read": fmt(t + SLOT / 2), "pwl": " ".join(f"{fmt(a)} {fmt(b)}" for a, b in pts),
                    "vname": f"v_{cid}", "wname": f"w_{cid}", "before": before})
        before = f"v_{cid}"
    return out


def render(arr: dac.Array) -> str:
    fmt = netlist.fmt
    caps = plan(arr)
    par = {k: (_farad(v) if v else None) for k, v in arr.par.items()}
    return netlist.env().get_template("dac_steps.sp.j2").render(
        caps=caps, par=par, cb=_farad(arr.caps["C_B"]), vs=fmt(VS), vref=fmt(VREF), ron=fmt(RON),
        roff=fmt(ROFF), options=OPTIONS, t_open=fmt(SLOT / 2), t_open_end=fmt(SLOT / 2 + EDGE),
        t_return=fmt(2 * SLOT), held=HELD, t_held=fmt(3 * SLOT), tstep=fmt(TSTEP),
        tstop=fmt((4 + len(caps)) * SLOT))


# --------------------------------------------------------------------------------------------- reading
def _consistent(param: float, exact: float, parts: list[float], scale: float) -> bool:
    """A printed param (times scale) against the same quantity from printed finds, within the printed digits."""
    slack = FIND_DIGITS_REL * sum(abs(p) for p in parts) + PARAM_DIGITS_REL * abs(param * scale)
    return abs(param * scale - exact) <= 2 * slack


def parse(log: str, caps: list[dict], where: str = "ngspice log") -> dict:
    """The gain and every capacitor's weight from the run's log: each measurement present once, finite, and
    each param agreeing with the finds it was made from; anything else is a DrsarError."""
    names = [HELD, "gain"] + [n for c in caps for n in (c["vname"], c["wname"])]
    m = parse_meas(log, names, where)
    if not _consistent(m["gain"], -m[HELD], [m[HELD]], VS):
        raise DrsarError(f"{where}: gain = {m['gain']} does not follow from {HELD} = {m[HELD]}")
    weights = {}
    for c in caps:
        v, v0, w = m[c["vname"]], m[c["before"]], m[c["wname"]]
        if not _consistent(w, v - v0, [v, v0], VREF):
            raise DrsarError(f"{where}: {c['wname']} = {w} does not follow from {c['before']} = {v0} "
                             f"and {c['vname']} = {v}")
        weights[c["name"]] = w
    return {"weights": weights, "gain": m["gain"]}


def run_deck(folder: Path, text: str) -> tuple[str, Path, str]:
    """A deck of ideal elements (no kit model) run by ngspice in its own folder, one thread: (the log, the deck's
    path, the deck's sha256). DrsarError when the folder cannot be made or ngspice fails."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ngspice.log").unlink(missing_ok=True)
        (folder / ".spiceinit").write_text("* drsar: one thread per ngspice run\nset num_threads=1\n")
        deck = folder / "deck.sp"
        deck.write_text(text)
    except OSError as exc:
        raise DrsarError(f"cannot prepare the run folder {rel(folder)}: {exc}") from exc
    return ngspice(folder, deck), deck, hashlib.sha256(text.encode()).hexdigest()


def run_weights(arr: dac.Array, folder: Path) -> dict:
    """Render the deck for this array, run ngspice in `folder`, return {"weights": {capacitor: weight},
    "gain": G, "deck": path, "deck_sha256": hex}."""
    log, deck, sha = run_deck(folder, render(arr))
    out = parse(log, plan(arr), rel(Path(folder) / "ngspice.log"))
    out["deck"], out["deck_sha256"] = deck, sha
    return out


# --------------------------------------------------------------------------------------------- judging
def compare(model: dict[str, float], spice: dict[str, float], tol: float) -> dict:
    """Per item: model, ngspice, relative error (ngspice - model) / model, pass. The verdict is "pass" only when
    there are items, both sides name the same ones, and every |relative error| is within tol; worst is the item
    of greatest |relative error|."""
    if isinstance(tol, bool) or not isinstance(tol, (int, float)) or not (math.isfinite(tol) and tol > 0):
        raise DrsarError(f"tolerance must be a positive number, got {tol!r}")
    items = {}
    for name in list(model) + [n for n in spice if n not in model]:
        m, s = (None if d.get(name) is None else float(d[name]) for d in (model, spice))
        rel = None
        if m is not None and s is not None and math.isfinite(m) and math.isfinite(s) and m != 0:
            rel = (s - m) / m
        items[name] = {"model": m, "ngspice": s, "rel_error": rel, "pass": rel is not None and abs(rel) <= tol}
    rated = {n: abs(i["rel_error"]) for n, i in items.items() if i["rel_error"] is not None}
    worst = max(rated, key=lambda n: rated[n]) if rated else None
    ok = bool(items) and all(i["pass"] for i in items.values())
    return {"items": items, "missing_in_ngspice": [n for n in model if n not in spice],
            "missing_in_model": [n for n in spice if n not in model], "tolerance_rel": tol,
            "worst": worst, "max_rel_error": rated[worst] if worst else None, "verdict": "pass" if ok else "fail"}


def tolerance(spec: dict) -> float:
    """[proofs.weights_vs_charge_redistribution].tolerance_rel: a positive number below 1."""
    proof = spec.get("proofs", {}).get(PROOF)
    if not isinstance(proof, dict) or "tolerance_rel" not in proof:
        raise DrsarError(f"spec: proofs.{PROOF} has no 'tolerance_rel'")
    tol = proof["tolerance_rel"]
    if isinstance(tol, bool) or not isinstance(tol, (int, float)) or not (math.isfinite(tol) and 0 < tol < 1):
        raise DrsarError(f"spec: proofs.{PROOF}.tolerance_rel must be a number between 0 and 1, got {tol!r}")
    return float(tol)


def step_tables(arr: dac.Array, spice_weights: dict[str, float]) -> tuple[dict, dict, dict]:
    """The switched steps W_1..W_13 of dac.steps() and ngspice's weight of the capacitor each switches, and
    the capacitor of each step. W_14 (= W_13 / 2 by definition) switches nothing and is not among them."""
    st = dac.steps(arr)
    n = len(st.W) - 1
    model = {f"W{k}": float(st.W[k - 1]) for k in range(1, n + 1)}
    spice = {f"W{k}": spice_weights[st.caps[k - 1]] for k in range(1, n + 1) if st.caps[k - 1] in spice_weights}
    return model, spice, {f"W{k}": st.caps[k - 1] for k in range(1, n + 1)}


def judge(arr: dac.Array, res: dict, tol: float) -> dict:
    """The three comparisons (capacitors, gain, switched steps) and the overall verdict."""
    caps = compare(dac.weights(arr), res["weights"], tol)
    gain = compare({"G": dac.gain(arr)}, {"G": res["gain"]}, tol)
    s_model, s_spice, s_caps = step_tables(arr, res["weights"])
    steps = compare(s_model, s_spice, tol)
    steps["capacitor"] = s_caps
    steps["W14"] = {"model": float(dac.steps(arr).W[-1]), "compared": False,
                    "note": "decision 14 switches nothing: its weight is W13 / 2 by definition"}
    parts = {"capacitors": caps, "gain": gain, "steps": steps}
    rated = {k: p["max_rel_error"] for k, p in parts.items() if p["max_rel_error"] is not None}
    worst = max(rated, key=lambda k: rated[k]) if rated else None
    ok = all(p["verdict"] == "pass" for p in parts.values())
    return {**parts, "max_rel_error": rated[worst] if worst else None,
            "worst": f"{worst}:{parts[worst]['worst']}" if worst else None, "verdict": "pass" if ok else "fail"}


# --------------------------------------------------------------------------------------------- the command
def comparison_table(parts: list[dict], name_width: int, digits: int, error_head: str) -> str:
    """The rows of model against ngspice of every part's items (the printout of drsar weights and drsar
    energy-check)."""
    rows = [f"{'item':{name_width}} {'model':>14} {'ngspice':>14} {error_head:>11}"]
    for part in parts:
        for name, i in part["items"].items():
            m = "-" if i["model"] is None else f"{i['model']:.{digits}e}"
            s = "-" if i["ngspice"] is None else f"{i['ngspice']:.{digits}e}"
            e = "-" if i["rel_error"] is None else f"{i['rel_error']:+.2e}"
            rows.append(f"{name:{name_width}} {m:>14} {s:>14} {e:>11} {'ok' if i['pass'] else 'FAIL'}")
    return "\n".join(rows)


def _table(result: dict) -> str:
    return comparison_table([result["capacitors"], result["gain"]], 8, 8, "rel error")


def main(spec: dict, outdir: Path | None = None) -> int:
    """Run the specification's nominal array; write <outdir>/weights.json (default build/system); 0 on pass."""
    tol = tolerance(spec)
    arr = dac.from_spec(spec)
    tools.require("ngspice")
    outdir = Path(outdir) if outdir else system_dir()
    res = run_weights(arr, outdir / "weights")
    result = judge(arr, res, tol)
    data = {"command": COMMAND, "commit": tools.git_commit(repo_root()), "proof": PROOF,
            "deck": rel(res["deck"]), "deck_sha256": res["deck_sha256"], "tolerance_rel": tol,
            "bench": {"vs": VS, "vref": VREF, "ron": RON, "roff": ROFF, "options": OPTIONS, "tstep": TSTEP,
                      "meas_precision": os.environ.get("NGSPICE_MEAS_PRECISION",
                                                       "ngspice default (a param prints 6 significant digits)"),
                      "sequence": sequence(arr), "caps_fF": arr.caps, "parasitics_fF": arr.par},
            **result}
    outdir.mkdir(parents=True, exist_ok=True)
    path = outdir / "weights.json"
    path.write_text(json.dumps(data, indent=2) + "\n")
    print(_table(result))
    print(f"max relative error {result['max_rel_error']:.2e} ({result['worst']}), tolerance {tol:g}: "
          f"{result['verdict']}")
    print(rel(path))
    return 0 if result["verdict"] == "pass" else 1
