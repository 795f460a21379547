"""The independent bench: energy, decision time, reset time and offset recomputed by other measurement methods
than bench 1, to catch a wrong factor, a swapped edge or sense, or the best case reported for the worst.

- Energy: the DUT's VDD is a precharged capacitor (CSUP) cut off from its source before the measured cycles,
  and the CLK source's current while it drives CLK high (the window from just before each rise to the start of
  its fall) is drawn by a behavioural current source from a second precharged capacitor (CCLK). The charge per
  cycle is C x (voltage droop over N_CYCLES periods) / N_CYCLES, read from the raw waveform; energy = (both
  charges) x VDD. Bench 1 integrates the source currents with `.meas integ` over one period instead.
- Decision and reset time: CLK and READY 50 % crossings interpolated in numpy from ngspice's binary raw file
  (drsar.bench.raw), not `.meas`; the worse (greater) of the two decision inputs, at bench 1's measured cycle.
- Offset: the flip point of the transfer curve under a slow differential input ramp (coarse pass, then a fine
  pass at FINE_STEP per cycle), at a few Monte Carlo samples (seed, index) with the same ngspice seed
  derivation as bench 1, instead of bench 1's bisection.
The conditions and the clock are bench 1's (drsar.bench.decks.conditions and clock).
"""
from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import spec as specmod
from ..errors import DrsarError
from ..netlist import env, fmt
from ..paths import kit_file
from . import decks, raw, run

CSUP = 100e-12     # F, the DUT's supply capacitor: about 0.5 mV droop per cycle (0.03 % of VDD)
CCLK = 1e-12       # F, the CLK driver's supply capacitor (a behavioural source draws from it: any size reads)
RON = 0.01         # ohm, the precharge switches when closed
WIN_EDGE = 10e-12  # s, rise and fall time of the CLK driver's window signal
N_CYCLES = 4       # periods the droop is read over, from bench 1's measured cycle on
TRAN_STEP = decks.TRAN_STEP
RAMP_STEP = 20e-12
COARSE_BRACKET = 0.3   # V, the coarse ramp starts here below zero
COARSE_STEP = 10e-3    # V per cycle
COARSE_CYCLES = 61     # -0.3 V .. +0.3 V
FINE_BELOW = 16e-3     # V, the fine ramp starts this far below where OUTP first rose in the coarse pass
FINE_STEP = 0.25e-3    # V per cycle
FINE_CYCLES = 81       # 20 mV


def render_tran(spec: dict, cell: str, corner: str, dut: str) -> tuple[str, dict]:
    c = decks.conditions(spec, cell, corner)
    clk = decks.clock(c)
    k0 = decks.MEAS_CYCLE
    t_a = decks.rise_start(clk, k0) - 50e-12
    t_b = t_a + N_CYCLES * clk["period"]
    t_open = decks.rise_start(clk, k0) - 0.25 * clk["period"] + 3e-12
    # the window's 10 ps edges lie where CLK is flat: from 30 ps before each rise to 10 ps before each fall
    win_t0 = clk["t0"] - 30e-12
    win_end = decks.fall_start(clk, 0) - 10e-12
    win = {"t0": win_t0, "edge": WIN_EDGE, "pw": win_end - win_t0 - 2 * WIN_EDGE}
    tstop = decks.rise_start(clk, k0 + N_CYCLES) + 0.25 * clk["period"]
    runs = decks._tran_names(c["vin_decision"])
    text = env().get_template("bench_indep.sp.j2").render(
        cell=cell, corner=c["corner"], c=c, clk=clk, lib=str(decks.model_lib(spec)), dut=dut, fmt=fmt,
        runs=runs, csup=CSUP, cclk=CCLK, ron=RON, t_open=t_open, win=win, tstep=TRAN_STEP, tstop=tstop)
    return text, {"cond": c, "clk": clk, "t_a": t_a, "t_b": t_b, "runs": runs, "k0": k0}


def tran_figures(waves: dict[str, np.ndarray], info: dict) -> dict:
    """Figures of the independent transient from its raw waveforms."""
    c, clk = info["cond"], info["clk"]
    vdd = c["vdd"]
    half = vdd / 2
    t = waves["time"]
    runs = {}
    for r in info["runs"]:
        tag = r["tag"]

        def w(name: str) -> np.ndarray:
            key = f"v({name}_{tag})"
            if key not in waves:
                raise DrsarError(f"raw waveform: {key} is missing")
            return waves[key]

        q_vdd = CSUP * (raw.at(t, w("vdds"), info["t_a"]) - raw.at(t, w("vdds"), info["t_b"])) / N_CYCLES
        q_clk = CCLK * (raw.at(t, w("clks"), info["t_a"]) - raw.at(t, w("clks"), info["t_b"])) / N_CYCLES
        clk_up = raw.crossings(t, w("clk"), half, True)
        clk_dn = raw.crossings(t, w("clk"), half, False)
        rd_up = raw.crossings(t, w("ready"), half, True)
        rd_dn = raw.crossings(t, w("ready"), half, False)
        tdec, trst = [], []
        for k in range(info["k0"], info["k0"] + N_CYCLES):
            t_up = raw.first_after(clk_up, decks.rise_start(clk, k), "CLK rise")
            t_dn = raw.first_after(clk_dn, decks.fall_start(clk, k), "CLK fall")
            tdec.append(raw.first_after(rd_up, t_up, "READY rise") - t_up)
            trst.append(raw.first_after(rd_dn, t_dn, "READY fall") - t_dn)
        t_read = decks.fall_start(clk, info["k0"]) - decks.READ_BEFORE_FALL
        vop, von = raw.at(t, w("outp"), t_read), raw.at(t, w("outn"), t_read)
        hi, lo = (vop, von) if r["vin"] > 0 else (von, vop)
        runs[f"{r['vin']:+g}"] = {
            "vin": r["vin"], "q_vdd": q_vdd, "q_clk": q_clk, "energy": (q_vdd + q_clk) * vdd,
            "t_decision": tdec[0], "t_reset": trst[0], "t_decision_cycles": tdec, "t_reset_cycles": trst,
            "sense_ok": bool(hi > run.HIGH * vdd and lo < run.LOW * vdd)}
    _, energy = run.worse({k: v["energy"] for k, v in runs.items()})
    _, tdec = run.worse({k: v["t_decision"] for k, v in runs.items()})
    _, trst = run.worse({k: v["t_reset"] for k, v in runs.items()})
    return {"energy": energy, "t_decision": tdec, "t_reset": trst,
            "sense_ok": all(v["sense_ok"] for v in runs.values()), "runs": runs}


def render_ramp(spec: dict, cell: str, corner: str, dut: str, ngspice_seed: int) -> tuple[str, dict]:
    c = decks.conditions(spec, cell, corner)
    clk = decks.clock(c)
    t50 = clk["t0"] + clk["tedge"] / 2
    per = clk["period"]
    text = env().get_template("bench_ramp.sp.j2").render(
        cell=cell, corner=c["corner"], c=c, clk=clk, lib=str(decks.model_lib(spec)), dut=dut, fmt=fmt,
        seed=int(ngspice_seed), bracket=COARSE_BRACKET, coarse_step=COARSE_STEP, coarse_rate=COARSE_STEP / per,
        coarse_stop=decks.fall_start(clk, COARSE_CYCLES - 1) + 0.1 * per, t50=t50,
        fine_below=FINE_BELOW, fine_step=FINE_STEP, fine_rate=FINE_STEP / per, fine_cycles=FINE_CYCLES,
        fine_stop=decks.fall_start(clk, FINE_CYCLES - 1) + 0.1 * per, half=c["vdd"] / 2, tstep=RAMP_STEP)
    return text, {"cond": c, "clk": clk}


def ramp_offset(waves: dict[str, np.ndarray], info: dict) -> dict:
    """The flip point of the fine ramp: INP - INN at the CLK rise of the last cycle decided low and of the
    first decided high, averaged. The decisions must go low ... low high ... high, once, each decided."""
    c, clk = info["cond"], info["clk"]
    vdd = c["vdd"]
    t = waves["time"]
    for key in ("v(clk)", "v(outp)", "v(outn)", "v(vd)"):
        if key not in waves:
            raise DrsarError(f"raw waveform: {key} is missing")
    up = raw.crossings(t, waves["v(clk)"], vdd / 2, True)
    vd, dec = [], []
    for k in range(FINE_CYCLES):
        t_up = raw.first_after(up, decks.rise_start(clk, k), "CLK rise")
        t_read = decks.fall_start(clk, k) - decks.READ_BEFORE_FALL
        vop, von = raw.at(t, waves["v(outp)"], t_read), raw.at(t, waves["v(outn)"], t_read)
        if abs(vop - von) < decks.DECIDED * vdd:
            raise DrsarError(f"ramp offset: cycle {k} undecided (OUTP {vop:.4g} V, OUTN {von:.4g} V)")
        vd.append(raw.at(t, waves["v(vd)"], t_up))
        dec.append(1 if vop > von else 0)
    flips = [k for k in range(1, FINE_CYCLES) if dec[k] != dec[k - 1]]
    if len(flips) != 1 or dec[0] != 0 or dec[-1] != 1:
        raise DrsarError(f"ramp offset: the decisions do not flip once from low to high over the fine ramp "
                         f"({''.join(map(str, dec))})")
    k = flips[0]
    return {"offset": (vd[k - 1] + vd[k]) / 2, "resolution": vd[k] - vd[k - 1], "flip_cycle": k}


def main(spec: dict, cell: str, corner: str = "tt", seed: int | None = None, indices=(0, 1, 2),
         workdir: Path | None = None, jobs: int | None = None) -> dict:
    """Run the independent benches at `corner` on the schematic; returns their figures."""
    specmod.cell(spec, cell)
    specmod.corner(spec, corner)
    if seed is None:
        seed = decks.mc_defaults(spec, cell)["ci_seed"]
    spinit = kit_file(spec["meta"]["process"], "libs.tech/combined/spinit")
    dut = run.dut_netlist(cell, extracted=False)
    from ..paths import cell_dir
    base = Path(workdir) if workdir else cell_dir(cell) / "bench" / "independent" / corner

    def tran_job():
        text, info = render_tran(spec, cell, corner, "dut.spice")
        folder = base / "tran"
        deck = run.prepare(folder, text, dut, spinit)
        run.ngspice(folder, deck, raw=folder / "tran.raw")
        return tran_figures(raw.read(folder / "tran.raw"), info)

    def ramp_job(i: int):
        n = decks.mc_seed(seed, i)
        text, info = render_ramp(spec, cell, corner, "dut.spice", n)
        folder = base / "ramp" / f"{seed}_{i}"
        deck = run.prepare(folder, text, dut, spinit)
        log = run.ngspice(folder, deck)
        if not re.search(r"(?m)^DRSAR_RAMP_DONE\s*$", log):
            raise DrsarError(f"ramp offset: ngspice did not finish the ramp in {folder}")
        run.parse_meas(log, ["xhigh"], str(folder / "ngspice.log"))
        res = ramp_offset(raw.read(folder / "fine.raw"), info)
        res.update({"index": i, "ngspice_seed": n})
        return res

    with ThreadPoolExecutor(max_workers=jobs or min(4, os.cpu_count() or 1)) as pool:
        ft = pool.submit(tran_job)
        fr = [pool.submit(ramp_job, i) for i in indices]
        tran = ft.result()
        ramps = [f.result() for f in fr]
    return {"corner": corner, "seed": seed, "tran": tran, "offsets": ramps}


# Tolerances of the comparison with bench 1. The two benches share conditions, clock, time step and models, and
# agree at tt to about 0.1 % in charge and time and 0.2 mV in offset; the tolerances are set well under the
# smallest fault they must catch:
#  - ENERGY_REL 1 %: a factor of 2 is 100 %; the CLK charge left out is about 16 % of the energy at tt; the
#    smaller of the two inputs' energies reported for the greater is 7 % lower.
#  - TIME_REL 1 %: the +1 mV and -1 mV decision times differ by about 5 % (the READY NOR's inputs are not
#    symmetric), reset times by about 11 %: the min taken for the max is caught; a rising edge taken for a
#    falling one moves a time by a CLK phase (2 ns) or more.
#  - OFFSET_ABS 0.5 mV (two fine-ramp steps): a sign swap or a factor of 2 moves an offset by its own size, and
#    the comparison needs at least one sample with |offset| >= OFFSET_MIN_SPREAD to tell them apart.
ENERGY_REL = 0.01
TIME_REL = 0.01
OFFSET_ABS = 0.5e-3
OFFSET_MIN_SPREAD = 5e-3


def compare(bench1: dict, ind: dict) -> list[str]:
    """Differences between a bench-1 corner entry (build/<cell>/bench/schematic.json) and the independent
    figures beyond the tolerances above; an empty list is agreement. A missing key is a difference."""
    problems = []

    def rel(name: str, a: float, b: float, tol: float) -> None:
        if not (abs(a - b) <= tol * max(abs(a), abs(b))):
            problems.append(f"{name}: bench 1 {a:.6g}, independent {b:.6g} (more than {tol:.0%} apart)")

    try:
        tran = ind["tran"]
        rel("energy", bench1["energy"], tran["energy"], ENERGY_REL)
        rel("t_decision", bench1["t_decision"], tran["t_decision"], TIME_REL)
        rel("t_reset", bench1["t_reset"], tran["t_reset"], TIME_REL)
        for key, r in tran["runs"].items():
            b = bench1["detail"]["runs"][key]
            for q in ("q_vdd", "q_clk", "energy"):
                rel(f"{q} at {key} V", b[q], r[q], ENERGY_REL)
            for q in ("t_decision", "t_reset"):
                rel(f"{q} at {key} V", b[q], r[q], TIME_REL)
        pos = [r for r in tran["runs"].values() if r["vin"] > 0][0]
        neg = [r for r in tran["runs"].values() if r["vin"] < 0][0]
        rel("t_decision_pos", bench1["detail"]["t_decision_pos"], pos["t_decision"], TIME_REL)
        rel("t_decision_neg", bench1["detail"]["t_decision_neg"], neg["t_decision"], TIME_REL)
        if bench1["sense_ok"] is not True or tran["sense_ok"] is not True:
            problems.append(f"sense: bench 1 {bench1['sense_ok']}, independent {tran['sense_ok']}")
        samples = {s["index"]: s for s in bench1["detail"]["mc"]["samples"]}
        if bench1["mc_seed"] != ind["seed"]:
            problems.append(f"Monte Carlo seed: bench 1 {bench1['mc_seed']}, independent {ind['seed']}")
        spread = 0.0
        for o in ind["offsets"]:
            s = samples.get(o["index"])
            if s is None:
                problems.append(f"offset sample {o['index']}: not in bench 1")
                continue
            if s["ngspice_seed"] != o["ngspice_seed"]:
                problems.append(f"offset sample {o['index']}: ngspice seeds differ")
            spread = max(spread, abs(o["offset"]))
            if not abs(s["offset"] - o["offset"]) <= OFFSET_ABS:
                problems.append(f"offset sample {o['index']}: bench 1 {s['offset'] * 1e3:.3f} mV, independent "
                                f"{o['offset'] * 1e3:.3f} mV (more than {OFFSET_ABS * 1e3:.1f} mV apart)")
        if spread < OFFSET_MIN_SPREAD:
            problems.append(f"offset: no sample reaches {OFFSET_MIN_SPREAD * 1e3:.0f} mV; a sign or scale error "
                            f"could not be told apart")
    except (KeyError, IndexError, TypeError) as exc:
        problems.append(f"missing or malformed entry: {exc!r}")
    return problems


def report(spec: dict, cell: str, corner: str = "tt", jobs: int | None = None) -> int:
    """Run the independent bench at `corner`, compare it with build/<cell>/bench/schematic.json (which must hold
    that corner with Monte Carlo samples), write build/<cell>/bench/independent.json; 0 on agreement, else 1."""
    import json

    from ..paths import cell_dir

    path = cell_dir(cell) / "bench" / "schematic.json"
    try:
        b1 = json.loads(path.read_text())["corners"][corner]
        seed = b1["mc_seed"]
        n = b1["mc_n"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as exc:
        raise DrsarError(f"{path} has no {corner} entry with Monte Carlo figures: run `drsar bench {cell} "
                         f"--mc N` first ({exc.__class__.__name__})") from exc
    ind = main(spec, cell, corner, seed=seed, indices=tuple(range(min(3, n))), jobs=jobs)
    problems = compare(b1, ind)
    out = cell_dir(cell) / "bench" / "independent.json"
    out.write_text(json.dumps({"cell": cell, "corner": corner, "figures": ind, "problems": problems,
                               "pass": not problems}, indent=2) + "\n")
    t = ind["tran"]
    print(f"independent {corner}: energy {t['energy'] * 1e15:.1f} fJ, t_decision {t['t_decision'] * 1e12:.0f} ps, "
          f"t_reset {t['t_reset'] * 1e12:.0f} ps, offsets "
          + ", ".join(f"({seed}, {o['index']}) {o['offset'] * 1e3:.2f} mV" for o in ind["offsets"]))
    for p in problems:
        print(f"DIFFERS: {p}")
    print(out)
    return 1 if problems else 0


if __name__ == "__main__":
    import sys

    try:
        sys.exit(report(specmod.load(), sys.argv[1] if len(sys.argv) > 1 else "comp4"))
    except DrsarError as exc:
        print(f"drsar independent bench: error: {exc}", file=sys.stderr)
        sys.exit(2)
