"""drsar bench: run a cell's benches (bench 1 and the Monte Carlo offset) in ngspice, in parallel, and write
build/<cell>/bench/<view>.json (view "schematic" or "extracted").

One run folder per ngspice process under build/<cell>/bench/<view>/<corner>/ (tran/ for bench 1,
mc/<seed>_<index>/ for each Monte Carlo sample), each with the deck, a copy of the cell netlist (dut.spice), the
kit's spinit as .spiceinit plus `set num_threads=1`, and the ngspice log. Every figure is parsed strictly from the
log: a failed or missing measurement, an unparsable number, NaN or a crash is a DrsarError, never a zero.
Judging the figures against the limits is drsar.signoff's job: this returns 0 when everything was measured.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .. import cells, netlist, spec as specmod, tools
from ..errors import DrsarError
from ..paths import cell_dir, kit_file, rel, repo_root
from . import decks

VIEWS = ("schematic", "extracted")
# Output levels of the sense check, as fractions of VDD, read at the end of the CLK-high phase.
HIGH = 0.9
LOW = 0.1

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


def tran_figures(meas: dict[str, float], cond: dict) -> dict:
    """Bench 1 figures from its measurements: the worse (greater) of the decision inputs for every time and
    energy, both kept in detail; sense_ok only when every input gave the right outputs."""
    vdd = cond["vdd"]
    runs = {}
    for r in decks._tran_names(cond["vin_decision"]):
        t = r["tag"]
        q_vdd = -meas[f"qvdd_{t}"]     # i(V) is the current into the source's + terminal: delivered = -i
        q_clk = -meas[f"qclk_{t}"]
        vop, von, vrd = meas[f"voutp_{t}"], meas[f"voutn_{t}"], meas[f"vready_{t}"]
        if r["vin"] > 0:
            sense = vop > HIGH * vdd and von < LOW * vdd
        else:
            sense = von > HIGH * vdd and vop < LOW * vdd
        runs[f"{r['vin']:+g}"] = {
            "vin": r["vin"], "t_decision": meas[f"tdec_{t}"], "t_reset": meas[f"trst_{t}"],
            "q_vdd": q_vdd, "q_clk": q_clk, "energy": (q_vdd + q_clk) * vdd,
            "voutp": vop, "voutn": von, "vready": vrd, "sense_ok": bool(sense and vrd > HIGH * vdd)}
    tdec_key, tdec = worse({k: v["t_decision"] for k, v in runs.items()})
    trst_key, trst = worse({k: v["t_reset"] for k, v in runs.items()})
    e_key, energy = worse({k: v["energy"] for k, v in runs.items()})
    pos = [v for v in runs.values() if v["vin"] > 0][0]
    neg = [v for v in runs.values() if v["vin"] < 0][0]
    return {"energy": energy, "t_decision": tdec, "t_reset": trst,
            "sense_ok": all(v["sense_ok"] for v in runs.values()),
            "detail": {"t_decision_pos": pos["t_decision"], "t_decision_neg": neg["t_decision"],
                       "worst_input": {"t_decision": tdec_key, "t_reset": trst_key, "energy": e_key},
                       "runs": runs}}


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


def main(spec: dict, cell: str, corners: list[str] | None = None, mc: int = 0, seed: int | None = None,
         extracted: bool = False, jobs: int | None = None) -> int:
    specmod.cell(spec, cell)
    mod = cells.get(cell)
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
    tools.require("ngspice")
    spinit = kit_file(spec["meta"]["process"], "libs.tech/combined/spinit")
    dut = dut_netlist(cell, extracted)
    # read once: every run of this command simulates the same netlist, even if the file is rewritten meanwhile
    dut_bytes = dut.read_bytes()
    base = cell_dir(cell) / "bench" / view
    command = command_line(cell, corners, mc, seed, extracted)
    commit = tools.git_commit(repo_root())

    conds = {c: decks.conditions(spec, cell, c) for c in names}
    tasks = []   # (kind, corner, index, folder, deck text)
    for c in names:
        tasks.append(("tran", c, None, base / c / "tran", decks.render_tran(spec, cell, c, "dut.spice")))
        for i in range(mc):
            tasks.append(("mc", c, i, base / c / "mc" / f"{seed}_{i}",
                          decks.render_mc(spec, cell, c, "dut.spice", decks.mc_seed(seed, i))))
    totals = {}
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
        if kind == "tran":
            res = tran_figures(parse_meas(log, decks.tran_measures(spec, cell), where), conds[c])
        else:
            res = parse_bisect(log, decks.MC_STEPS, decks.MC_BRACKET, conds[c]["vdd"], where)
            res["ngspice_seed"] = decks.mc_seed(seed, i)
        progress.step(kind, c, totals[(kind, c)])
        return task, res

    results: dict[tuple, dict] = {}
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

    out_corners = {}
    for c in names:
        task, tr = results[("tran", c, None)]
        cond = conds[c]
        entry = {k: tr[k] for k in ("energy", "t_decision", "t_reset", "sense_ok")}
        detail = dict(tr["detail"])
        detail.update({"model": cond["corner"]["model"], "vdd": cond["vdd"], "temp": cond["temp"],
                       "conditions": {k: cond[k] for k in ("vcm", "cload", "fclk", "duty", "tedge",
                                                            "vin_decision")},
                       "meas_cycle": decks.MEAS_CYCLE, "deck": rel(task[3] / "deck.sp"),
                       "command": command, "commit": commit})
        if mc:
            samples = [results[("mc", c, i)][1] for i in range(mc)]
            stats = mc_stats([s["offset"] for s in samples], mcdef["confidence"])
            entry.update(stats)
            entry["mc_n"] = mc
            entry["mc_seed"] = seed
            detail["mc"] = {
                "model": cond["corner"]["model_mc"], "confidence": mcdef["confidence"],
                "method": (f"fixed-count bisection of INP-INN over {decks.MC_STEPS} transients from "
                           f"+-{decks.MC_BRACKET} V, one ngspice process per sample, .options seed=mc_seed(seed, index)"),
                "resolution": 2 * decks.MC_BRACKET / 2 ** decks.MC_STEPS,
                "samples": [{"index": i, "ngspice_seed": s["ngspice_seed"], "offset": s["offset"],
                             "undecided_steps": s["undecided_steps"]} for i, s in enumerate(samples)],
                "command": command, "commit": commit}
        entry["detail"] = detail
        out_corners[c] = entry

    path = write_json(cell, view, dut, dut_bytes, out_corners, command, commit)
    for c in names:
        e = out_corners[c]
        line = (f"{view} {c}: energy {e['energy'] * 1e15:.1f} fJ, t_decision {e['t_decision'] * 1e12:.0f} ps "
                f"(+ {e['detail']['t_decision_pos'] * 1e12:.0f}, - {e['detail']['t_decision_neg'] * 1e12:.0f}), "
                f"t_reset {e['t_reset'] * 1e12:.0f} ps, sense {'ok' if e['sense_ok'] else 'WRONG'}")
        if mc:
            lo, hi = e["offset_sigma_ci95"]
            line += (f", offset mean {e['offset_mean'] * 1e3:.2f} mV sigma {e['offset_sigma'] * 1e3:.2f} mV "
                     f"[{lo * 1e3:.2f}, {hi * 1e3:.2f}] (n={mc}, seed {seed})")
        print(line, flush=True)
    print(path, flush=True)
    return 0


def write_json(cell: str, view: str, dut: Path, dut_bytes: bytes, corners: dict, command: str, commit: str) -> Path:
    """build/<cell>/bench/<view>.json; corners of an earlier run of the same netlist are kept, and so are the
    Monte Carlo figures of a corner rerun without --mc (their detail names the command that made them)."""
    path = cell_dir(cell) / "bench" / f"{view}.json"
    sha = hashlib.sha256(dut_bytes).hexdigest()
    old = {}
    if path.is_file():
        try:
            prev = json.loads(path.read_text())
            if prev.get("netlist") == rel(dut) and prev.get("netlist_sha256") == sha:
                old = prev.get("corners", {}) or {}
        except (json.JSONDecodeError, AttributeError):
            print(f"note: {rel(path)} was not readable JSON; written anew", file=sys.stderr)
            old = {}
    merged = dict(old)
    for c, e in corners.items():
        prev = old.get(c, {})
        if "offset_sigma" not in e and "offset_sigma" in prev and "mc" in prev.get("detail", {}):
            for k in ("offset_sigma", "offset_sigma_ci95", "offset_mean", "mc_n", "mc_seed"):
                e[k] = prev[k]
            e["detail"]["mc"] = prev["detail"]["mc"]
        merged[c] = e
    data = {"cell": cell, "view": view, "command": command, "commit": commit, "netlist": rel(dut),
            "netlist_sha256": sha, "corners": merged}
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(data, indent=2) + "\n")
    tmp.replace(path)
    return path
