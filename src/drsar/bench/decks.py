"""Bench decks of a comparator cell, rendered from templates/bench_*.sp.j2.

Every condition (input common mode, output loads, CLK frequency, duty and edge time, the inputs of the
decision-time runs) comes from the cell's [cells.<cell>.conditions] table of spec/drsar.toml and every corner
(model, mismatch model, supply, temperature) from [corners]: `conditions(spec, cell, corner)` is the one place
that reads them, and a test compares what it returns with the specification.

Bench 1 (`bench_tran`): one deck per corner with one DUT instance per entry of `vin_decision` (INP - INN), each
with its own VDD source, CLK source and output loads, so one ngspice process (one model load) measures both
signs. The figures come from ngspice `.meas` on a settled cycle (`MEAS_CYCLE`, not the first):
  energy      = (charge from VDD over one CLK period + charge the CLK source delivers from the start of its
                rising edge to the start of its falling edge) x VDD
  t_decision  = CLK rise 50 % -> READY rise 50 %     t_reset = CLK fall 50 % -> READY fall 50 %
  outp, outn  = the output voltages at the end of the CLK-high phase (sense check)

Monte Carlo offset (`bench_mc`): one ngspice process per sample, the mismatch model of the corner, and
`.options seed=N` with N = mc_seed(seed, index). The offset is found by a fixed-count bisection over short
transients in one process (a `.control` loop): from the OP with CLK low (the reset state), one CLK rise (the
conditions' edge), and the decision read at the end of a CLK-high phase of MC_HOLD; INP - INN is halved toward the trip point MC_STEPS times from the
bracket [-MC_BRACKET, +MC_BRACKET]. The offset is the INP - INN at which the decision flips (the mid-point of the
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


def _tran_names(vin: list[float]) -> list[dict]:
    out = []
    for i, v in enumerate(vin):
        out.append({"i": i, "vin": v, "tag": ("p" if v > 0 else "n") + str(i)})
    return out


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
        runs=_tran_names(c["vin_decision"]), half=c["vdd"] / 2, t_rise=t_rise, t_fall=t_fall,
        t_next=rise_start(clk, m + 1), t_read=t_fall - READ_BEFORE_FALL, tstep=TRAN_STEP, tstop=tstop,
        meas_cycle=m)


def tran_measures(spec: dict, cell: str) -> list[str]:
    """The .meas names bench 1 prints, one set per decision input (the parser needs every one)."""
    c = specmod.cell(spec, cell).get("conditions", {})
    names = []
    for r in _tran_names(list(c.get("vin_decision", []))):
        names += [f"{q}_{r['tag']}" for q in ("tdec", "trst", "qvdd", "qclk", "voutp", "voutn", "vready")]
    return names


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
    """Write the corner's benches next to the subcircuit: bench 1 and Monte Carlo sample 0 of the
    specification's CI seed (drsar bench renders its own copies into its run folders)."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    dut = os.path.relpath(Path(subckt_path).resolve(), outdir.resolve())
    seed = mc_defaults(spec, cell)["ci_seed"]
    tran = outdir / f"{cell}_bench_tran_{corner}.sp"
    tran.write_text(render_tran(spec, cell, corner, dut))
    mc = outdir / f"{cell}_bench_mc_{corner}_seed{seed}_0.sp"
    mc.write_text(render_mc(spec, cell, corner, dut, mc_seed(seed, 0)))
    return [tran, mc]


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
