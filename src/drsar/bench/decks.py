"""Bench decks of a comparator cell, rendered from templates/bench_*.sp.j2.

Every condition (input common mode, output loads, CLK frequency, duty and edge time, the inputs of the
decision-time runs) comes from the cell's [cells.<cell>.conditions] table of spec/drsar.toml and every corner
(model, mismatch model, supply, temperature) from [corners]: `conditions(spec, cell, corner)` is the one place
that reads them, and a test compares what it returns with the specification. Beside it, `reset(spec, cell)` reads
[cells.<cell>.reset] and `back_to_back(spec, cell)` reads [cells.<cell>.back_to_back] (with the step budgets its
CLK phases name).

Bench 1 (`bench_tran`): one deck per corner with one DUT instance per entry of `vin_decision` (INP - INN), each
with its own VDD source, CLK source and output loads, so one ngspice process (one model load) measures both
signs. The figures come from ngspice `.meas` on a settled cycle (`MEAS_CYCLE`, not the first):
  energy      = (charge from VDD over one CLK period + charge the CLK source delivers from the start of its
                rising edge to the start of its falling edge) x VDD
  t_decision  = CLK rise 50 % -> READY rise 50 %
  t_reset     = CLK fall 50 % -> the last of: READY back below 50 % VDD, OUTP and OUTN back below
                outputs_below x VDD, every node of [cells.<cell>.reset] back within `within` x VDD of its level.
                Each of these parts is a band; over the reset window (CLK fall 50 % to the start of the next CLK
                rise) the deck measures each part's least and greatest value, its value at the window's end and the
                last time it crossed into the band (`reset_parts`, `tran_runs`). drsar.bench.run turns them into
                times: 0 for a part that never left its band, the window's length and `complete: false` for one
                that is outside its band at the window's end.
  outp, outn  = the output voltages at the end of the CLK-high phase (sense check)

Back-to-back (`bench_b2b`): one DUT, CLK high for the sum of the budgets `high_from` names and low for the budget
`low_from` names (50 % to 50 %, the conditions' edge), INP - INN an ideal source stepping at each CLK fall 50 %
(in `input_edge`) to the next entry of `vin_sequence`, the first from the reset OP; the outputs and READY are read
just before each CLK fall (READ_BEFORE_FALL).

Monte Carlo offset (`bench_mc`): one ngspice process per sample, the mismatch model of the corner, and
`.options seed=N` with N = mc_seed(seed, index). The offset is found by a fixed-count bisection over short
transients in one process (a `.control` loop): from the OP with CLK low (the reset state), one CLK rise (the
conditions' edge), and the decision read at the end of a CLK-high phase of MC_HOLD; INP - INN is halved toward
the trip point MC_STEPS times from the bracket [-MC_BRACKET, +MC_BRACKET]. The offset is the INP - INN at which the decision flips (the mid-point of the
last interval); OUTP high means the input was above the trip point.
Sample (seed, index) has the same ngspice seed at every corner, so the corners see the same mismatch draws (the
same dies). The kit draws one mismatch value per device instance in the order the netlist lists them, so the
extracted netlist (another device order) gives other dies than the schematic for the same (seed, index): the
two views are compared through their statistics, not sample by sample.
"""
from __future__ import annotations

import hashlib
import math
import os
import re
from pathlib import Path

from .. import spec as specmod
from ..errors import DrsarError
from ..netlist import env, fmt
from ..paths import kit_file

# The CLK edges are shifted this far off every other breakpoint (t = 0, the switch and window edges of the
# independent bench), because coincident breakpoints give "Timestep too small" (flow notes, ngspice 45).
CLK_SHIFT = 7e-12
# The first CLK rise starts this fraction of a period after t = 0 (CLK starts low: the OP is the reset state).
FIRST_RISE = 0.25
# Bench 1 measures on this cycle (0 = the first CLK rise): not the first, as the flow notes warn.
MEAS_CYCLE = 2
# Bench 1 time step (the largest step ngspice takes is this; the edges are 30 ps).
TRAN_STEP = 2e-12
# Monte Carlo bisection: bracket and a fixed count of steps (resolution 2 * bracket / 2**steps = 9.2 uV).
MC_BRACKET = 0.3
MC_STEPS = 16
MC_STEP = 20e-12
# The Monte Carlo deck holds CLK high this long before it reads the decision: the offset is a static figure, and
# close to the trip point the latch needs more than a 2 ns CLK phase to settle (the extracted netlist at ss took
# longer than 2 ns 0.3 mV from its trip point).
MC_HOLD = 8e-9
# A decision is read as a decision only when |OUTP - OUTN| exceeds this fraction of VDD.
DECIDED = 0.5
# Before the end of the CLK-high phase, where the outputs are read.
READ_BEFORE_FALL = 10e-12
# The ngspice seed of Monte Carlo sample (seed, index): see mc_seed().
SEED_MOD = 2**31 - 1


def _num(tbl: dict, key: str, where: str) -> float:
    v = tbl.get(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise DrsarError(f"spec: {where}.{key} must be a finite number, got {v!r}")
    return float(v)


def conditions(spec: dict, cell: str, corner: str) -> dict:
    """The bench conditions of `cell` at `corner`, read from the specification (nothing hard-coded)."""
    cdef = specmod.cell(spec, cell)
    cor = specmod.corner(spec, corner)
    where = f"cells.{cell}.conditions"
    tbl = cdef.get("conditions")
    if not isinstance(tbl, dict):
        raise DrsarError(f"spec: [{where}] is missing")
    c = {k: _num(tbl, k, where) for k in ("vcm", "cload", "fclk", "duty", "tedge")}
    vin = tbl.get("vin_decision")
    if (not isinstance(vin, list) or len(vin) != 2
            or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in vin)
            or not (min(vin) < 0 < max(vin))):
        raise DrsarError(f"spec: {where}.vin_decision must be two numbers, one positive and one negative, "
                         f"got {vin!r}")
    c["vin_decision"] = [float(v) for v in vin]
    if c["fclk"] <= 0 or c["cload"] < 0 or c["tedge"] <= 0:
        raise DrsarError(f"spec: {where}: fclk and tedge must be positive, cload not negative")
    period = 1.0 / c["fclk"]
    if not 0 < c["duty"] < 1:
        raise DrsarError(f"spec: {where}.duty must lie between 0 and 1, got {c['duty']}")
    if c["tedge"] >= min(c["duty"], 1 - c["duty"]) * period:
        raise DrsarError(f"spec: {where}.tedge {c['tedge']} s does not fit into a CLK phase")
    c["period"] = period
    c["corner"] = {k: cor[k] for k in ("name", "model", "model_mc", "vdd", "temp")}
    c["vdd"] = float(cor["vdd"])
    c["temp"] = float(cor["temp"])
    if not 0 < c["vcm"] < c["vdd"]:
        raise DrsarError(f"spec: {where}.vcm {c['vcm']} V lies outside the supply at corner {corner}")
    return c


def clock(cond: dict) -> dict:
    """The CLK waveform of every bench: PULSE(0 VDD t0 tedge tedge pw period), 50 % points `duty` apart."""
    t = cond["period"]
    te = cond["tedge"]
    pw = cond["duty"] * t - te          # 50 %-to-50 % high time = pw + tedge
    t0 = FIRST_RISE * t + CLK_SHIFT
    return {"t0": t0, "tedge": te, "pw": pw, "period": t}


def rise_start(clk: dict, k: int) -> float:
    return clk["t0"] + k * clk["period"]


def fall_start(clk: dict, k: int) -> float:
    return rise_start(clk, k) + clk["tedge"] + clk["pw"]


def mc_seed(seed: int, index: int) -> int:
    """The ngspice `.options seed` of Monte Carlo sample `index` of a run with seed `seed`.

    N = 1 + (first 8 bytes of SHA-256 of the text "drsar-mc:<seed>:<index>", big-endian) mod (2**31 - 2),
    so N lies in 1 .. 2**31 - 2, depends only on (seed, index) and differs between neighbouring samples and
    seeds. Each sample is one ngspice process with this seed: rerunning (seed, index) alone reproduces it.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or isinstance(index, bool) or not isinstance(index, int):
        raise DrsarError(f"Monte Carlo seed and index must be integers, got {seed!r}, {index!r}")
    if index < 0:
        raise DrsarError(f"Monte Carlo sample index must not be negative, got {index}")
    digest = hashlib.sha256(f"drsar-mc:{seed}:{index}".encode()).digest()
    return 1 + int.from_bytes(digest[:8], "big") % (SEED_MOD - 1)


def model_lib(spec: dict) -> Path:
    return kit_file(spec["meta"]["process"], "libs.tech/combined/sky130.lib.spice")


# ----------------------------------------------------------------------------------------------- reset
RESET_LEVELS = ("vdd", "vss")
_NODE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
# The parts of the reset that are the cell's ports: READY back below 50 % VDD, OUTP and OUTN below outputs_below.
PORT_PARTS = ("ready", "outp", "outn")


def _fraction(tbl: dict, key: str, where: str) -> float:
    v = _num(tbl, key, where)
    if not 0 < v < 1:
        raise DrsarError(f"spec: {where}.{key} must lie between 0 and 1 (a fraction of VDD), got {v}")
    return v


def reset(spec: dict, cell: str) -> dict:
    """[cells.<cell>.reset]: the internal nodes that must be back at their reset level, the level ("vdd": the
    corner's supply, "vss": ground), the band `within` x VDD about it, and `outputs_below` (OUTP and OUTN below
    this fraction of VDD)."""
    cdef = specmod.cell(spec, cell)
    where = f"cells.{cell}.reset"
    tbl = cdef.get("reset")
    if not isinstance(tbl, dict):
        raise DrsarError(f"spec: [{where}] is missing")
    nodes = tbl.get("nodes")
    if (not isinstance(nodes, list) or not nodes
            or any(not isinstance(n, str) or not _NODE.fullmatch(n) for n in nodes)):
        raise DrsarError(f"spec: {where}.nodes must be a list of node names (letters, digits, _), got {nodes!r}")
    low = [n.lower() for n in nodes]
    if len(set(low)) != len(low):
        raise DrsarError(f"spec: {where}.nodes names a node twice: {nodes!r}")
    ports = {str(p).lower() for p in cdef.get("ports", [])} | set(PORT_PARTS)
    if set(low) & ports:
        raise DrsarError(f"spec: {where}.nodes must be internal nodes, not ports: {sorted(set(low) & ports)}")
    level = tbl.get("level")
    if level not in RESET_LEVELS:
        raise DrsarError(f"spec: {where}.level must be one of {', '.join(RESET_LEVELS)}, got {level!r}")
    return {"nodes": list(nodes), "level": level, "within": _fraction(tbl, "within", where),
            "outputs_below": _fraction(tbl, "outputs_below", where)}


def reset_parts(cond: dict, rst: dict) -> list[dict]:
    """The parts of the reset as bands in volts at the corner's supply: `lo`/`hi` the band's edges (None: no
    edge on that side). READY is back below 50 % VDD, OUTP and OUTN below outputs_below x VDD, each node within
    `within` x VDD of its level (both sides)."""
    vdd = cond["vdd"]
    parts = [{"name": "ready", "port": "ready", "lo": None, "hi": 0.5 * vdd}]
    parts += [{"name": o, "port": o, "lo": None, "hi": rst["outputs_below"] * vdd} for o in ("outp", "outn")]
    level = vdd if rst["level"] == "vdd" else 0.0
    band = rst["within"] * vdd
    parts += [{"name": n.lower(), "node": n, "lo": level - band, "hi": level + band} for n in rst["nodes"]]
    return parts


def reset_names(part: str, tag: str) -> dict:
    """The .meas names of one reset part of the run `tag`: least and greatest value over the window, value at the
    window's end, last crossing into the band through its low edge (rising) and through its high edge (falling)."""
    return {k: f"r{k}_{part}_{tag}" for k in ("min", "max", "end", "lo", "hi")}


def _tran_names(vin: list[float]) -> list[dict]:
    out = []
    for i, v in enumerate(vin):
        out.append({"i": i, "vin": v, "tag": ("p" if v > 0 else "n") + str(i)})
    return out


def tran_runs(spec: dict, cell: str, corner: str) -> list[dict]:
    """Bench 1's runs at `corner`, one per decision input: tag, vin, the reset window (`reset_from`: CLK fall 50 %,
    `reset_to`: the start of the next CLK rise) and the reset parts with their probes and .meas names. The deck is
    rendered from this and the log read with it."""
    c = conditions(spec, cell, corner)
    clk = clock(c)
    rst = reset(spec, cell)
    t_from = fall_start(clk, MEAS_CYCLE) + 0.5 * clk["tedge"]
    t_to = rise_start(clk, MEAS_CYCLE + 1)
    runs = []
    for r in _tran_names(c["vin_decision"]):
        parts = []
        for p in reset_parts(c, rst):
            probe = f"v({p['port']}_{r['tag']})" if "port" in p else f"v(x{r['tag']}.{p['node']})".lower()
            parts.append(dict(p, probe=probe, meas=reset_names(p["name"], r["tag"])))
        runs.append(dict(r, reset_from=t_from, reset_to=t_to, parts=parts, clk_fall=f"tclkf_{r['tag']}"))
    return runs


def render_tran(spec: dict, cell: str, corner: str, dut: str) -> str:
    """Bench 1 at one corner: `dut` is the path the deck includes for the cell's .subckt."""
    c = conditions(spec, cell, corner)
    clk = clock(c)
    m = MEAS_CYCLE
    t_rise = rise_start(clk, m)
    t_fall = fall_start(clk, m)
    tstop = rise_start(clk, m + 1) + 0.25 * clk["period"]
    return env().get_template("bench_tran.sp.j2").render(
        cell=cell, corner=c["corner"], c=c, clk=clk, lib=str(model_lib(spec)), dut=dut, fmt=fmt,
        runs=tran_runs(spec, cell, corner), half=c["vdd"] / 2, t_rise=t_rise, t_fall=t_fall,
        t_next=rise_start(clk, m + 1), t_read=t_fall - READ_BEFORE_FALL, tstep=TRAN_STEP, tstop=tstop,
        meas_cycle=m, rst=reset(spec, cell))


def tran_measures(runs: list[dict]) -> list[str]:
    """The .meas names bench 1 always prints, one set per run of `tran_runs` (the parser needs every one). The
    crossings into a reset band (`lo`, `hi` of reset_names) exist only for a part that left its band: drsar.bench.run
    asks for them then."""
    names = []
    for r in runs:
        names += [f"{q}_{r['tag']}" for q in ("tdec", "qvdd", "qclk", "voutp", "voutn", "vready")]
        names.append(r["clk_fall"])
        for p in r["parts"]:
            names += [p["meas"]["end"]] + [p["meas"][k] for k, edge in (("min", "lo"), ("max", "hi"))
                                           if p[edge] is not None]
    return names


# ----------------------------------------------------------------------------------------------- back-to-back
def budget(spec: dict, ref: object, where: str) -> float:
    """The limit (in s) of the budget table a dotted name ("budgets.timing.reset") points to."""
    if not isinstance(ref, str) or not ref.startswith("budgets."):
        raise DrsarError(f"spec: {where} must name a budget (budgets....), got {ref!r}")
    cur = specmod.entry(spec, ref, where)
    if not isinstance(cur, dict) or cur.get("unit") != "s":
        raise DrsarError(f"spec: {where} names {ref}, which is not a time budget (unit \"s\")")
    v = _num(cur, "limit", ref)
    if v <= 0:
        raise DrsarError(f"spec: {ref}.limit must be positive, got {v}")
    return v


def back_to_back(spec: dict, cell: str) -> dict:
    """[cells.<cell>.back_to_back]: CLK high (s, the sum of the budgets `high_from` names), CLK low (s, the budget
    `low_from` names), the INP - INN sequence (V, no zero) and the input step's edge (s)."""
    where = f"cells.{cell}.back_to_back"
    tbl = specmod.cell(spec, cell).get("back_to_back")
    if not isinstance(tbl, dict):
        raise DrsarError(f"spec: [{where}] is missing")
    high_from = tbl.get("high_from")
    if not isinstance(high_from, list) or not high_from:
        raise DrsarError(f"spec: {where}.high_from must be a list of budget names, got {high_from!r}")
    high = sum(budget(spec, ref, f"{where}.high_from") for ref in high_from)
    low = budget(spec, tbl.get("low_from"), f"{where}.low_from")
    seq = tbl.get("vin_sequence")
    if (not isinstance(seq, list) or not seq
            or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v == 0
                   for v in seq)):
        raise DrsarError(f"spec: {where}.vin_sequence must be a list of non-zero numbers (V), got {seq!r}")
    edge = _num(tbl, "input_edge", where)
    if edge <= 0:
        raise DrsarError(f"spec: {where}.input_edge must be positive, got {edge}")
    return {"high": high, "low": low, "vin_sequence": [float(v) for v in seq], "input_edge": edge,
            "high_from": list(high_from), "low_from": tbl["low_from"]}


def b2b_plan(spec: dict, cell: str, corner: str) -> dict:
    """The back-to-back run at `corner`: its conditions, CLK (the `clock` form), the input's PWL points (t, INP,
    INN) and one read per decision (index, vin, time, .meas names of OUTP, OUTN, READY)."""
    c = conditions(spec, cell, corner)
    bb = back_to_back(spec, cell)
    te = c["tedge"]
    if not (bb["high"] > te and bb["low"] > te + bb["input_edge"]):
        raise DrsarError(f"spec: cells.{cell}.back_to_back: CLK high {bb['high']} s and low {bb['low']} s must each "
                         f"exceed the CLK edge {te} s (and low the edge plus the input edge)")
    period = bb["high"] + bb["low"]
    clk = {"t0": FIRST_RISE * period + CLK_SHIFT, "tedge": te, "pw": bb["high"] - te, "period": period}
    seq = bb["vin_sequence"]
    half = lambda v: (c["vcm"] + v / 2, c["vcm"] - v / 2)   # noqa: E731
    pwl = [(0.0, *half(seq[0]))]
    for k in range(len(seq) - 1):
        t_step = fall_start(clk, k) + 0.5 * te
        pwl += [(t_step, *half(seq[k])), (t_step + bb["input_edge"], *half(seq[k + 1]))]
    reads = [{"index": k, "vin": v, "t": fall_start(clk, k) - READ_BEFORE_FALL,
              "names": {q: f"bb{q}_{k}" for q in ("outp", "outn", "ready")}} for k, v in enumerate(seq)]
    return {"cond": c, "bb": bb, "clk": clk, "pwl": pwl, "reads": reads,
            "tstop": fall_start(clk, len(seq) - 1) + te}


def render_b2b(spec: dict, cell: str, corner: str, dut: str) -> str:
    """The back-to-back deck at one corner: `dut` is the path the deck includes for the cell's .subckt."""
    plan = b2b_plan(spec, cell, corner)
    c = plan["cond"]
    return env().get_template("bench_b2b.sp.j2").render(
        cell=cell, corner=c["corner"], c=c, bb=plan["bb"], clk=plan["clk"], pwl=plan["pwl"], reads=plan["reads"],
        lib=str(model_lib(spec)), dut=dut, fmt=fmt, tstep=TRAN_STEP, tstop=plan["tstop"])


def b2b_measures(plan: dict) -> list[str]:
    """Every .meas name of the back-to-back deck (the parser needs every one)."""
    return [n for r in plan["reads"] for n in r["names"].values()]


def render_mc(spec: dict, cell: str, corner: str, dut: str, ngspice_seed: int) -> str:
    """One Monte Carlo offset sample at `corner` (mismatch model) with `.options seed=ngspice_seed`."""
    c = conditions(spec, cell, corner)
    clk = clock(c)
    clk = dict(clk, pw=MC_HOLD, period=2 * (MC_HOLD + 2 * clk["tedge"]))   # one long CLK-high phase
    t_fall = fall_start(clk, 0)
    return env().get_template("bench_mc.sp.j2").render(
        cell=cell, corner=c["corner"], c=c, clk=clk, lib=str(model_lib(spec)), dut=dut, fmt=fmt,
        seed=int(ngspice_seed), bracket=MC_BRACKET, steps=MC_STEPS, tstep=MC_STEP, tstop=t_fall,
        t_read=t_fall - READ_BEFORE_FALL)


def write_benches(spec: dict, cell: str, corner: str, subckt_path: Path, outdir: Path) -> list[Path]:
    """Write the corner's benches next to the subcircuit: bench 1, the back-to-back run and Monte Carlo sample 0
    of the specification's CI seed (drsar bench renders its own copies into its run folders)."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    dut = os.path.relpath(Path(subckt_path).resolve(), outdir.resolve())
    seed = mc_defaults(spec, cell)["ci_seed"]
    tran = outdir / f"{cell}_bench_tran_{corner}.sp"
    tran.write_text(render_tran(spec, cell, corner, dut))
    b2b = outdir / f"{cell}_bench_b2b_{corner}.sp"
    b2b.write_text(render_b2b(spec, cell, corner, dut))
    mc = outdir / f"{cell}_bench_mc_{corner}_seed{seed}_0.sp"
    mc.write_text(render_mc(spec, cell, corner, dut, mc_seed(seed, 0)))
    return [tran, b2b, mc]


def mc_defaults(spec: dict, cell: str) -> dict:
    """[cells.<cell>.mc]: the CI sample count and seed, the `make mc` count, the confidence level."""
    tbl = specmod.cell(spec, cell).get("mc")
    where = f"cells.{cell}.mc"
    if not isinstance(tbl, dict):
        raise DrsarError(f"spec: [{where}] is missing")
    out = {}
    for k in ("ci_samples", "ci_seed", "make_mc_samples"):
        v = tbl.get(k)
        if isinstance(v, bool) or not isinstance(v, int):
            raise DrsarError(f"spec: {where}.{k} must be an integer, got {v!r}")
        out[k] = v
    conf = _num(tbl, "confidence", where)
    if not 0 < conf < 1:
        raise DrsarError(f"spec: {where}.confidence must lie between 0 and 1, got {conf}")
    out["confidence"] = conf
    return out
