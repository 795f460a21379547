"""drsar bench: run a cell's benches (bench 1, the back-to-back run and the Monte Carlo offset) in ngspice, in
parallel, and write build/<cell>/bench/<view>.json (view "schematic" or "extracted").

One run folder per ngspice process under build/<cell>/bench/<view>/<corner>/ (tran/ for bench 1, b2b/ for the
back-to-back run, mc/<seed>_<index>/ for each Monte Carlo sample), each with the deck, a copy of the cell netlist
(dut.spice), the kit's spinit as .spiceinit plus `set num_threads=1`, and the ngspice log. Every figure is parsed
strictly from the log: a failed or missing measurement, an unparsable number, NaN or a crash is a DrsarError, never
a zero. The result file holds exactly what this run measured (no corner or Monte Carlo figure of an earlier run)
and `inputs_sha256`, the hash of everything the figures depend on (`inputs_hash`): drsar.signoff recomputes it
for the current tree, and a result without it or with another one is stale.
Judging the figures against the limits is drsar.signoff's job: this returns 0 when everything was measured.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shutil
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import Mapping

from .. import cells, netlist, spec as specmod, tools
from ..errors import DrsarError
from ..paths import PACKAGE, cell_dir, from_rel, kit_file, rel, repo_root
from . import decks

VIEWS = ("schematic", "extracted")
# Output levels of the sense check, as fractions of VDD, read at the end of the CLK-high phase.
HIGH = 0.9
LOW = 0.1
# What the result depends on besides the DUT and the specification: the templates drsar bench renders and the
# bench code (paths relative to the drsar package).
HASHED_FILES = ("templates/bench_tran.sp.j2", "templates/bench_b2b.sp.j2", "templates/bench_mc.sp.j2",
                "bench/run.py", "bench/decks.py")
# Figures that are never zero or negative in a comparator that works (a value <= 0 is listed in `nonpositive`).
POSITIVE = ("energy", "t_decision", "t_reset")

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ----------------------------------------------------------------------------------------------- parsing
def parse_number(text: str, what: str) -> float:
    """A number as ngspice prints it; NaN, inf or anything else is an error."""
    if not re.fullmatch(_NUM, text.strip()):
        raise DrsarError(f"ngspice output: {what} is not a number: {text.strip()!r}")
    v = float(text)
    if not math.isfinite(v):
        raise DrsarError(f"ngspice output: {what} is not finite: {text.strip()!r}")
    return v


def parse_meas(log: str, names: list[str], where: str = "ngspice log") -> dict[str, float]:
    """The values of the named `.meas` results in an ngspice batch log.

    Each name must appear exactly once as `name = <number> ...`; a "failed" measurement, a missing or repeated
    line, or a value that is not a finite number raises DrsarError naming the measurement."""
    out = {}
    for name in names:
        failed = re.search(rf"(?im)^.*\bmeas\w*\s+tran\s+{re.escape(name)}\s.*failed", log)
        error = re.search(rf"(?im)^\s*error:\s*measure\s+{re.escape(name)}\s", log)
        if failed or error or re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*failed", log):
            raise DrsarError(f"{where}: measurement '{name}' failed in ngspice")
        hits = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
        if not hits:
            raise DrsarError(f"{where}: measurement '{name}' is missing from the ngspice output")
        if len(hits) > 1:
            raise DrsarError(f"{where}: measurement '{name}' appears {len(hits)} times in the ngspice output")
        out[name] = parse_number(hits[0], f"measurement '{name}'")
    return out


def _close(printed: float, exact: float) -> bool:
    """ngspice's echo prints 6 significant digits: the printed value matches the exact one to 1e-5."""
    return abs(printed - exact) <= 1e-5 * abs(exact) + 1e-15


def parse_bisect(log: str, steps: int, bracket: float, vdd: float, where: str = "ngspice log") -> dict:
    """The Monte Carlo bisection of one sample: the trip point (offset) and every step.

    The log must hold DRSAR_BISECT lines for steps 0..steps-1 in order, each with a mid value that follows from
    the previous decisions, and a DRSAR_DONE line with the final interval. The interval is recomputed here from
    the decisions (exact), the printed values (6 digits) only checked against it. A step whose |OUTP - OUTN| is under
    decks.DECIDED x VDD is undecided: allowed only once the interval is narrower than 1 mV (the trip point is
    then within the interval either way); earlier it is an error. A trip point at the bracket's edge is an error."""
    rows = re.findall(rf"(?m)^DRSAR_BISECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log)
    done = re.findall(rf"(?m)^DRSAR_DONE\s+(\S+)\s+(\S+)\s*$", log)
    if len(rows) != steps:
        raise DrsarError(f"{where}: {len(rows)} bisection steps in the ngspice output, expected {steps}")
    if len(done) != 1:
        raise DrsarError(f"{where}: the bisection's final line (DRSAR_DONE) is missing or repeated")
    lo, hi = -bracket, bracket
    undecided = 0
    trace = []
    for i, (k, mid, vop, von) in enumerate(rows):
        k = parse_number(k, "bisection step")
        mid = parse_number(mid, f"bisection step {i} input")
        vop = parse_number(vop, f"bisection step {i} OUTP")
        von = parse_number(von, f"bisection step {i} OUTN")
        want = (lo + hi) / 2
        if int(k) != i or not _close(mid, want):
            raise DrsarError(f"{where}: bisection step {i} out of order (step {k}, input {mid} V, expected {want} V)")
        if abs(vop - von) < decks.DECIDED * vdd:
            undecided += 1
            if hi - lo > 1e-3:
                raise DrsarError(f"{where}: comparator undecided at INP-INN = {mid:.6g} V "
                                 f"(OUTP {vop:.4g} V, OUTN {von:.4g} V)")
        if vop > von:
            hi = want
        else:
            lo = want
        trace.append([want, 1 if vop > von else 0])
    flo = parse_number(done[0][0], "bisection low end")
    fhi = parse_number(done[0][1], "bisection high end")
    if not (_close(flo, lo) and _close(fhi, hi)):
        raise DrsarError(f"{where}: the bisection's final interval [{flo}, {fhi}] does not follow from its steps")
    if lo <= -bracket or hi >= bracket:
        raise DrsarError(f"{where}: the offset lies outside the search bracket +-{bracket} V")
    return {"offset": (lo + hi) / 2, "interval": [lo, hi], "undecided_steps": undecided, "steps": trace}


# ----------------------------------------------------------------------------------------------- figures
def worse(values: dict[str, float]) -> tuple[str, float]:
    """The greatest of the values (the worse one for a max-limited figure) and its key."""
    if not values:
        raise DrsarError("no values to pick the worst from")
    key = max(values, key=lambda k: values[k])
    return key, values[key]


def _m(meas: Mapping[str, float], name: str) -> float:
    try:
        return meas[name]
    except KeyError:
        raise DrsarError(f"measurement '{name}' is missing") from None


class LogMeas(dict):
    """The .meas values of one log: `names` read at once (each required), any other name read from the log when
    first asked for, just as strictly (parse_meas)."""

    def __init__(self, log: str, names: list[str], where: str) -> None:
        super().__init__(parse_meas(log, names, where))
        self.log, self.where = log, where

    def __missing__(self, name: str) -> float:
        self[name] = parse_meas(self.log, [name], self.where)[name]
        return self[name]


def decision_ok(vin: float, vop: float, von: float, vrd: float, vdd: float) -> bool:
    """A decision is right when the output of the input's sign is above HIGH x VDD, the other below LOW x VDD
    and READY above HIGH x VDD; anything else (the wrong way, undecided, no READY) is wrong."""
    win, lose = (vop, von) if vin > 0 else (von, vop)
    return bool(win > HIGH * vdd and lose < LOW * vdd and vrd > HIGH * vdd)


def reset_part(meas: Mapping[str, float], part: dict, t_clk: float, t_end: float) -> dict:
    """When one part of the reset is back in its band, from the CLK fall 50 % at `t_clk`.

    Over the window (CLK fall 50 % .. `t_end`) the deck measured the part's least and greatest value, its value at
    `t_end` and the last crossings into the band. Outside the band at `t_end`: never back in the CLK-low phase,
    time = the window's length and back = False (a value that fails, never a pass). Inside the band over the whole
    window: it never left, time 0. Otherwise the time of its last entry into the band (the later of the last rise
    through the low edge and the last fall through the high edge, for the edges it went past)."""
    n, lo, hi = part["meas"], part["lo"], part["hi"]
    end = _m(meas, n["end"])
    if (lo is not None and end < lo) or (hi is not None and end > hi):
        return {"time": t_end - t_clk, "back": False}
    entries = []
    if lo is not None and _m(meas, n["min"]) < lo:
        entries.append(_m(meas, n["lo"]))
    if hi is not None and _m(meas, n["max"]) > hi:
        entries.append(_m(meas, n["hi"]))
    return {"time": max(entries) - t_clk if entries else 0.0, "back": True}


def reset_time(meas: Mapping[str, float], run: dict) -> dict:
    """t_reset of one decision input: the last of its parts (decks.tran_runs), each part's time, which part was
    last, and `complete` (every part back within the CLK-low phase; when not, t_reset is the window's length)."""
    t_clk = _m(meas, run["clk_fall"])
    parts = {p["name"]: reset_part(meas, p, t_clk, run["reset_to"]) for p in run["parts"]}
    last, t = worse({k: v["time"] for k, v in parts.items()})
    never = [k for k, v in parts.items() if not v["back"]]
    return {"t_reset": t, "last": last, "complete": not never, "never_back": never,
            "parts": {k: v["time"] for k, v in parts.items()}}


def tran_figures(meas: Mapping[str, float], cond: dict, runs: list[dict]) -> dict:
    """Bench 1 figures from its measurements (`runs` from decks.tran_runs): the worse (greater) of the decision
    inputs for every time and energy, both kept in detail; sense_ok only when every input gave the right outputs;
    `nonpositive` names a figure that is zero or negative (recorded, never a pass)."""
    vdd = cond["vdd"]
    out = {}
    for r in runs:
        t = r["tag"]
        q_vdd = -_m(meas, f"qvdd_{t}")     # i(V) is the current into the source's + terminal: delivered = -i
        q_clk = -_m(meas, f"qclk_{t}")
        vop, von, vrd = (_m(meas, f"{q}_{t}") for q in ("voutp", "voutn", "vready"))
        rs = reset_time(meas, r)
        out[f"{r['vin']:+g}"] = {
            "vin": r["vin"], "t_decision": _m(meas, f"tdec_{t}"), "t_reset": rs["t_reset"],
            "t_reset_last": rs["last"], "t_reset_complete": rs["complete"], "t_reset_never_back": rs["never_back"],
            "t_reset_parts": rs["parts"], "q_vdd": q_vdd, "q_clk": q_clk, "energy": (q_vdd + q_clk) * vdd,
            "voutp": vop, "voutn": von, "vready": vrd, "sense_ok": decision_ok(r["vin"], vop, von, vrd, vdd)}
    worst = {k: worse({i: v[k] for i, v in out.items()}) for k in POSITIVE}
    pos = [v for v in out.values() if v["vin"] > 0][0]
    neg = [v for v in out.values() if v["vin"] < 0][0]
    figs = {k: worst[k][1] for k in POSITIVE}
    return {**figs, "t_reset_complete": all(v["t_reset_complete"] for v in out.values()),
            "sense_ok": all(v["sense_ok"] for v in out.values()),
            "nonpositive": [k for k in POSITIVE if not figs[k] > 0],
            "detail": {"t_decision_pos": pos["t_decision"], "t_decision_neg": neg["t_decision"],
                       "worst_input": {k: worst[k][0] for k in POSITIVE},
                       "t_reset_last": out[worst["t_reset"][0]]["t_reset_last"], "runs": out}}


def b2b_figures(meas: Mapping[str, float], cond: dict, plan: dict) -> dict:
    """The back-to-back run (`plan` from decks.b2b_plan): every decision with its input, OUTP, OUTN, READY and
    whether it was right (decision_ok), and back_to_back_errors = the number that were not."""
    decisions = []
    for r in plan["reads"]:
        vop, von, vrd = (_m(meas, r["names"][q]) for q in ("outp", "outn", "ready"))
        decisions.append({"index": r["index"], "vin": r["vin"], "voutp": vop, "voutn": von, "vready": vrd,
                          "ok": decision_ok(r["vin"], vop, von, vrd, cond["vdd"])})
    return {"back_to_back_errors": sum(1 for d in decisions if not d["ok"]), "decisions": decisions}


def mc_stats(offsets: list[float], confidence: float) -> dict:
    """Mean, sample standard deviation (ddof=1) and its two-sided chi-square confidence interval."""
    import numpy as np
    from scipy.stats import chi2

    n = len(offsets)
    if n < 2:
        raise DrsarError(f"a standard deviation needs at least 2 Monte Carlo samples, got {n}")
    x = np.asarray(offsets, dtype=float)
    if not np.all(np.isfinite(x)):
        raise DrsarError("a Monte Carlo offset is not finite")
    s = float(np.std(x, ddof=1))
    a = 1.0 - confidence
    lo = s * math.sqrt((n - 1) / chi2.ppf(1 - a / 2, n - 1))
    hi = s * math.sqrt((n - 1) / chi2.ppf(a / 2, n - 1))
    return {"offset_mean": float(np.mean(x)), "offset_sigma": s, "offset_sigma_ci95": [lo, hi]}


def mc_floor(offsets: list[float], resolution: float) -> dict:
    """What the bisection alone can show: its resolution r (the width of the final interval, V), the number of
    distinct sample offsets, and offset_sigma_floor = r / 2 x sqrt(n / (n - 1)).

    Derivation: with no mismatch every sample has the same trip point x0, and each reports the mid-point of the
    final bisection interval (width r) that holds its trip point. Numerical noise can put x0 on either side of a
    grid edge, so the n reported offsets take at most two values, r apart (all in one bisection interval, or its
    neighbour). With k of them at one value and n - k at the other, the mean square deviation is
    r^2 k (n - k) / n^2, largest at k = n / 2: r^2 / 4. The sample variance (ddof = 1) is n / (n - 1) times that, so
    the largest sample standard deviation n samples with no mismatch at all could show is r / 2 x sqrt(n / (n - 1)).
    An offset_sigma at or below it, or fewer than 2 distinct offsets, says the mismatch was off."""
    n = len(offsets)
    if n < 2:
        raise DrsarError(f"the Monte Carlo floor needs at least 2 samples, got {n}")
    if not (isinstance(resolution, (int, float)) and math.isfinite(resolution) and resolution > 0):
        raise DrsarError(f"the bisection resolution must be a positive number, got {resolution!r}")
    return {"offset_resolution": float(resolution), "offset_distinct": len(set(offsets)),
            "offset_sigma_floor": resolution / 2 * math.sqrt(n / (n - 1))}


# ----------------------------------------------------------------------------------------------- inputs
def _sha(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def _spec_entries(spec: dict, cell: str, corners: list[str]) -> dict:
    """The specification's entries the benches read, as their readers return them (so a changed `source` text
    changes nothing): each corner run (model, mismatch model, supply, temperature), the cell's conditions, reset,
    back-to-back (with the budgets its CLK phases resolve to) and Monte Carlo tables."""
    names = sorted(set(corners))
    if not names:
        raise DrsarError("the bench inputs need at least one corner")
    conds = [decks.conditions(spec, cell, c) for c in names]
    out = {f"corners.{c}": {k: cond["corner"][k] for k in ("model", "model_mc", "vdd", "temp")}
           for c, cond in zip(names, conds)}
    out[f"cells.{cell}.conditions"] = {k: conds[0][k] for k in ("vcm", "cload", "fclk", "duty", "tedge",
                                                               "vin_decision")}
    out[f"cells.{cell}.reset"] = decks.reset(spec, cell)
    out[f"cells.{cell}.back_to_back"] = decks.back_to_back(spec, cell)
    out[f"cells.{cell}.mc"] = decks.mc_defaults(spec, cell)
    return out


def _file_hashes() -> dict[str, str]:
    out = {}
    for name in HASHED_FILES:
        p = PACKAGE / name
        if not p.is_file():
            raise DrsarError(f"bench input {name} is missing from the drsar package")
        out[name] = _sha(p.read_bytes())
    return out


def inputs_record(spec: dict, cell: str, view: str, dut_bytes: bytes, corners: list[str]) -> tuple[str, dict]:
    """(inputs_sha256, inputs): the hash of the view, the DUT netlist's bytes, the specification's entries the
    benches read (_spec_entries) and the templates and code files (HASHED_FILES), and the record it is made of."""
    if view not in VIEWS:
        raise DrsarError(f"unknown view {view!r} (one of {', '.join(VIEWS)})")
    record = {"view": view, "dut_sha256": _sha(dut_bytes), "spec": _spec_entries(spec, cell, corners),
              "files": _file_hashes()}
    text = json.dumps(record, sort_keys=True, separators=(",", ":"), allow_nan=False)
    return _sha(text.encode()), record


def inputs_hash(spec: dict, cell: str, view: str, dut_path: Path | str, corners: list[str] | None = None) -> str:
    """The inputs_sha256 a bench result of `view` made now from the netlist at `dut_path` would record, for the
    corners `corners` (default: the specification's sign-off corners; a result records the corners it ran as the
    corners.<name> keys of inputs.spec). `dut_path` may be absolute or as the result's `netlist` names it.
    drsar.signoff compares it with the result's: another hash, or none, means the result is stale."""
    p = from_rel(dut_path)
    if not p.is_file():
        raise DrsarError(f"the bench's netlist {rel(p)} is missing")
    names = list(corners) if corners is not None else list(spec["signoff"]["corners"])
    return inputs_record(spec, cell, view, p.read_bytes(), names)[0]


# ----------------------------------------------------------------------------------------------- netlists
def dut_netlist(cell: str, extracted: bool) -> Path:
    mod = cells.get(cell)
    if extracted:
        path = cell_dir(cell) / "pex" / f"{cell}_pex.spice"
        if not path.is_file():
            raise DrsarError(f"the extracted netlist {rel(path)} is missing: run `make pex` first")
    else:
        path = netlist.write_cell(cell)
    ports = netlist.subckt_ports(path.read_text(errors="replace"), mod.NAME, rel(path))
    if tuple(ports) != tuple(mod.PORTS):
        raise DrsarError(f"{rel(path)}: .subckt {mod.NAME} ports {' '.join(ports)} differ from the cell's "
                         f"{' '.join(mod.PORTS)}")
    return path


# ----------------------------------------------------------------------------------------------- running
def prepare(folder: Path, deck: str, dut: Path | bytes, spinit: Path) -> Path:
    """A fresh run folder with the deck, the DUT netlist (a file, or its bytes read once for the whole run) and
    the kit's spinit as .spiceinit."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "dut.spice").write_bytes(dut if isinstance(dut, bytes) else Path(dut).read_bytes())
    (folder / ".spiceinit").write_text(spinit.read_text() + "\n* drsar: one thread per ngspice run\n"
                                       "set num_threads=1\n")
    path = folder / "deck.sp"
    path.write_text(deck)
    return path


def ngspice(folder: Path, deck: Path, raw: Path | None = None) -> str:
    cmd = ["ngspice", "-b"] + (["-r", raw.name] if raw else []) + [deck.name]
    log = folder / "ngspice.log"
    tools.run(cmd, cwd=folder, log=log)
    text = log.read_text(errors="replace")
    if not text.strip():
        raise DrsarError(f"ngspice wrote no output in {rel(folder)}")
    # an aborted analysis leaves partial data that later `meas` lines still read: never a figure
    bad = re.search(r"Timestep too small|simulation\(s\) aborted|run simulation\(s\) aborted", text)
    if bad:
        raise DrsarError(f"ngspice stopped an analysis in {rel(folder)}: '{bad.group(0)}' (see ngspice.log)")
    return text


def command_line(cell: str, corners: list[str] | None, mc: int, seed: int | None, extracted: bool) -> str:
    parts = ["drsar", "bench", cell]
    for c in corners or []:
        parts += ["--corner", c]
    if mc:
        parts += ["--mc", str(mc), "--seed", str(seed)]
    if extracted:
        parts.append("--extracted")
    return " ".join(parts)


class _Progress:
    def __init__(self) -> None:
        self.lock = threading.Lock()
        self.done: dict[tuple[str, str], int] = {}

    def step(self, kind: str, corner: str, total: int) -> None:
        with self.lock:
            n = self.done[(kind, corner)] = self.done.get((kind, corner), 0) + 1
            print(f"{kind} {corner} {n}/{total}", flush=True)


def check_vectors(log: str, where: str) -> None:
    """A deck that probes a node the DUT does not have (ngspice: "no such vector") is an error naming the node:
    the reset nodes of the specification must be nets of the cell's netlist by those names."""
    vecs = sorted(set(re.findall(r"(?im)no such vector as\s+'?([^'\s]+?)'?\.?\s*$", log)))
    if vecs:
        nodes = sorted({m.group(1) if (m := re.fullmatch(r"(?i)v\(x\w+\.(\w+)\)", v)) else v for v in vecs})
        raise DrsarError(f"{where}: the DUT has no node {', '.join(nodes)} (ngspice: no such vector "
                         f"{', '.join(vecs)}); the specification's reset nodes must be nets of the cell's netlist")


def _tasks(spec: dict, cell: str, names: list[str], mc: int, seed: int, base: Path) -> list[tuple]:
    """(kind, corner, index, folder, deck text) of every ngspice run: bench 1 and the back-to-back run per corner,
    then the Monte Carlo samples."""
    tasks = []
    for c in names:
        tasks.append(("tran", c, None, base / c / "tran", decks.render_tran(spec, cell, c, "dut.spice")))
        tasks.append(("b2b", c, None, base / c / "b2b", decks.render_b2b(spec, cell, c, "dut.spice")))
        for i in range(mc):
            tasks.append(("mc", c, i, base / c / "mc" / f"{seed}_{i}",
                          decks.render_mc(spec, cell, c, "dut.spice", decks.mc_seed(seed, i))))
    return tasks


def _run_all(tasks: list[tuple], work, jobs: int) -> dict[tuple, tuple]:
    """Run every task on `jobs` threads (each runs one ngspice process); the first error cancels the rest."""
    results: dict[tuple, tuple] = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = [pool.submit(work, t) for t in tasks]
        try:
            for f in as_completed(futs):
                task, res = f.result()
                results[(task[0], task[1], task[2])] = (task, res)
        except BaseException:
            for f in futs:
                f.cancel()
            raise
    return results


def _mc_entry(samples: list[dict], mcdef: dict, cond: dict, seed: int, command: str, commit: str) -> tuple[dict, dict]:
    """The Monte Carlo figures of one corner and their detail."""
    offsets = [s["offset"] for s in samples]
    resolution = 2 * decks.MC_BRACKET / 2 ** decks.MC_STEPS
    entry = {**mc_stats(offsets, mcdef["confidence"]), **mc_floor(offsets, resolution),
             "mc_n": len(samples), "mc_seed": seed}
    detail = {
        "model": cond["corner"]["model_mc"], "confidence": mcdef["confidence"],
        "method": (f"fixed-count bisection of INP-INN over {decks.MC_STEPS} transients from "
                   f"+-{decks.MC_BRACKET} V, one ngspice process per sample, .options seed=mc_seed(seed, index)"),
        "resolution": resolution,
        "samples": [{"index": i, "ngspice_seed": s["ngspice_seed"], "offset": s["offset"],
                     "undecided_steps": s["undecided_steps"]} for i, s in enumerate(samples)],
        "command": command, "commit": commit}
    return entry, detail


def _corner_entry(tr: dict, bb: dict, cond: dict, rst: dict, run0: dict, plan: dict, folders: dict,
                  command: str, commit: str) -> dict:
    """One corner of the result: bench 1's figures, the back-to-back count, and their detail."""
    entry = {k: tr[k] for k in POSITIVE + ("t_reset_complete", "sense_ok", "nonpositive")}
    entry["back_to_back_errors"] = bb["back_to_back_errors"]
    detail = dict(tr["detail"])
    detail.update({
        "model": cond["corner"]["model"], "vdd": cond["vdd"], "temp": cond["temp"],
        "conditions": {k: cond[k] for k in ("vcm", "cload", "fclk", "duty", "tedge", "vin_decision")},
        "reset": {**rst, "window": [run0["reset_from"], run0["reset_to"]],
                  "bands": {p["name"]: [p["lo"], p["hi"]] for p in run0["parts"]}},
        "back_to_back": {"clk_high": plan["bb"]["high"], "clk_low": plan["bb"]["low"],
                         "high_from": plan["bb"]["high_from"], "low_from": plan["bb"]["low_from"],
                         "input_edge": plan["bb"]["input_edge"], "decisions": bb["decisions"],
                         "deck": rel(folders["b2b"] / "deck.sp")},
        "meas_cycle": decks.MEAS_CYCLE, "deck": rel(folders["tran"] / "deck.sp"),
        "command": command, "commit": commit})
    entry["detail"] = detail
    return entry


def _summary(view: str, c: str, e: dict) -> str:
    d = e["detail"]
    line = (f"{view} {c}: energy {e['energy'] * 1e15:.1f} fJ, t_decision {e['t_decision'] * 1e12:.0f} ps "
            f"(+ {d['t_decision_pos'] * 1e12:.0f}, - {d['t_decision_neg'] * 1e12:.0f}), "
            f"t_reset {e['t_reset'] * 1e12:.0f} ps (last: {d['t_reset_last']}"
            f"{'' if e['t_reset_complete'] else ', NOT COMPLETE: not back within the CLK-low phase'}), "
            f"sense {'ok' if e['sense_ok'] else 'WRONG'}, back-to-back errors {e['back_to_back_errors']}"
            f"/{len(d['back_to_back']['decisions'])}")
    if e["nonpositive"]:
        line += f", NOT POSITIVE: {', '.join(e['nonpositive'])}"
    if "offset_sigma" in e:
        lo, hi = e["offset_sigma_ci95"]
        line += (f", offset mean {e['offset_mean'] * 1e3:.2f} mV sigma {e['offset_sigma'] * 1e3:.3f} mV "
                 f"[{lo * 1e3:.3f}, {hi * 1e3:.3f}] (n={e['mc_n']}, seed {e['mc_seed']}, floor "
                 f"{e['offset_sigma_floor'] * 1e3:.4f} mV, {e['offset_distinct']} distinct)")
    return line


def main(spec: dict, cell: str, corners: list[str] | None = None, mc: int = 0, seed: int | None = None,
         extracted: bool = False, jobs: int | None = None) -> int:
    specmod.cell(spec, cell)
    names = list(corners) if corners else list(spec["signoff"]["corners"])
    seen = set()
    names = [c for c in names if not (c in seen or seen.add(c))]
    for c in names:
        specmod.corner(spec, c)
    if isinstance(mc, bool) or not isinstance(mc, int) or mc < 0 or mc == 1:
        raise DrsarError(f"--mc must be 0 (no Monte Carlo) or at least 2 samples, got {mc}")
    mcdef = decks.mc_defaults(spec, cell)
    if seed is None:
        seed = mcdef["ci_seed"]
    jobs = jobs or os.cpu_count() or 1
    if jobs < 1:
        raise DrsarError(f"--jobs must be at least 1, got {jobs}")
    view = "extracted" if extracted else "schematic"
    rst = decks.reset(spec, cell)
    conds = {c: decks.conditions(spec, cell, c) for c in names}
    runs = {c: decks.tran_runs(spec, cell, c) for c in names}
    plans = {c: decks.b2b_plan(spec, cell, c) for c in names}
    tools.require("ngspice")
    spinit = kit_file(spec["meta"]["process"], "libs.tech/combined/spinit")
    dut = dut_netlist(cell, extracted)
    # read once: every run of this command simulates the same netlist, even if the file is rewritten meanwhile
    dut_bytes = dut.read_bytes()
    inputs_sha, inputs = inputs_record(spec, cell, view, dut_bytes, names)
    base = cell_dir(cell) / "bench" / view
    command = command_line(cell, corners, mc, seed, extracted)
    commit = tools.git_commit(repo_root())
    tasks = _tasks(spec, cell, names, mc, seed, base)
    totals: dict[tuple, int] = {}
    for kind, c, *_ in tasks:
        totals[(kind, c)] = totals.get((kind, c), 0) + 1
    progress = _Progress()
    print(f"bench {cell} {view}: {len(tasks)} ngspice runs at {', '.join(names)}, {jobs} at a time", flush=True)

    def work(task):
        kind, c, i, folder, text = task
        try:
            deck = prepare(folder, text, dut_bytes, spinit)
        except OSError as exc:
            raise DrsarError(f"cannot prepare the run folder {rel(folder)}: {exc}") from exc
        log = ngspice(folder, deck)
        where = rel(folder / "ngspice.log")
        check_vectors(log, where)
        if kind == "tran":
            res = tran_figures(LogMeas(log, decks.tran_measures(runs[c]), where), conds[c], runs[c])
        elif kind == "b2b":
            res = b2b_figures(parse_meas(log, decks.b2b_measures(plans[c]), where), conds[c], plans[c])
        else:
            res = parse_bisect(log, decks.MC_STEPS, decks.MC_BRACKET, conds[c]["vdd"], where)
            res["ngspice_seed"] = decks.mc_seed(seed, i)
        progress.step(kind, c, totals[(kind, c)])
        return task, res

    results = _run_all(tasks, work, jobs)
    out_corners = {}
    for c in names:
        (ttask, tr), (btask, bb) = results[("tran", c, None)], results[("b2b", c, None)]
        entry = _corner_entry(tr, bb, conds[c], rst, runs[c][0], plans[c], {"tran": ttask[3], "b2b": btask[3]},
                              command, commit)
        if mc:
            figs, entry["detail"]["mc"] = _mc_entry([results[("mc", c, i)][1] for i in range(mc)], mcdef,
                                                    conds[c], seed, command, commit)
            entry.update(figs)
        out_corners[c] = entry

    path = write_json(cell, view, dut, dut_bytes, out_corners, command, commit, inputs_sha, inputs)
    for c in names:
        print(_summary(view, c, out_corners[c]), flush=True)
    print(path, flush=True)
    return 0


def write_json(cell: str, view: str, dut: Path, dut_bytes: bytes, corners: dict, command: str, commit: str,
               inputs_sha: str, inputs: dict) -> Path:
    """build/<cell>/bench/<view>.json: exactly the corners this run measured (an earlier result is replaced, none
    of its corners or Monte Carlo figures kept), with the netlist's sha256 and inputs_sha256 / inputs."""
    path = cell_dir(cell) / "bench" / f"{view}.json"
    data = {"cell": cell, "view": view, "command": command, "commit": commit, "netlist": rel(dut),
            "netlist_sha256": _sha(dut_bytes), "inputs_sha256": inputs_sha, "inputs": inputs, "corners": corners}
    return tools.write_json(path, data, allow_nan=False)
