"""drsar crosscheck: the independent bench (drsar.bench.independent) against bench 1's result file.

`drsar crosscheck <cell> [--extracted]` runs the independent bench at every corner of [signoff].corners on the
view's DUT netlist (the same file bench 1 simulated: its sha256 must be the one bench 1 recorded), reads
build/<cell>/bench/<view>.json (only the keys energy, t_decision, t_reset, back_to_back_errors, offset_sigma, mc_n,
mc_seed of each corner and detail.mc.samples[i].index/ngspice_seed/offset) and writes
build/<cell>/bench/crosscheck_<view>.json:

  cell, view, netlist, netlist_sha256   the DUT netlist simulated (the bytes bench 1 simulated)
  bench1, bench1_sha256                 the bench-1 result file compared against and its sha256
  corners.<c>.<figure>                  a row per figure: bench1, independent, difference (independent - bench 1),
                                        tolerance (absolute, in the figure's unit), verdict ("agree"/"differ"),
                                        note; figures energy, t_decision, t_reset, back_to_back_errors,
                                        offset_sigma, mc_n, mc_seed
  corners.<c>.offset_samples            the same row for each Monte Carlo sample's offset, with index and
                                        ngspice_seed
  corners.<c>.min_for_max_visible       per figure of the two decision inputs: whether their two values differ by
                                        more than the tolerance (when not, a min-for-max swap cannot be seen here)
  corners.<c>.independent               the independent bench's own detail (each input, each decision, each sample)
  tolerances                            each tolerance, its kind and its derivation (the constants below)
  shared                                what the two benches share
  differences                           one line per row that differs
  seconds                               measured run times
  pass                                  true only when every row agrees
Exit 0 when every row agrees, 1 when any differs, 2 (DrsarError) on an input it cannot read.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .. import netlist, spec as specmod, tools
from ..errors import DrsarError
from ..paths import cell_dir, rel
from . import independent as ind

# ------------------------------------------------------------------------------------------------ tolerances
# Each tolerance lies between what the two benches differ by when both are right and the smallest fault it must catch.
# Measured at tt, ss and ff with 30 Monte Carlo samples each on four netlists: comp4's schematic without reset devices
# on dp and dn ("A") and its extraction ("A extracted"), comp4's schematic with them ("B") and its extraction
# ("B extracted").
#  - ENERGY_REL 0.1 %: the benches agreed within 0.016 %. Faults: a factor of 2 (50 % or 100 %); the CLK charge left
#    out or taken over the whole period (on A the CLK source's charge is 14 to 20 % of the energy, and over a whole
#    period it nets to about zero); min taken for max between the two inputs: their energies differ by 1.0 to 1.3 %
#    (A extracted), 2.3 to 2.5 % (A), 3.3 to 3.5 % (B and B extracted), ten times the tolerance or more. A swapped
#    input sense swaps the two inputs' values and leaves the greater as it is: the offsets and the back-to-back count
#    catch that.
ENERGY_REL = 1e-3
#  - T_DECISION_REL 0.1 %: agreed within 0.01 %. Faults: READY's falling edge for its rising one (+1.6 ns and more),
#    CLK's fall for its rise (2 ns), READY or CLK timed at 10 % instead of 50 % (on A, READY: -2.5 %; CLK: 12 ps,
#    2.7 %), a factor of 2; min for max: the two inputs differ by 0.96 to 1.7 % (A extracted), 2.2 to 2.4 % (A), 2.9 to
#    3.2 % (B), 5.1 to 6.5 % (B extracted).
T_DECISION_REL = 1e-3
#  - T_RESET_REL 0.2 %: where the reset completed (B, B extracted; A with only xp and xn as reset nodes) they agreed
#    within 0.034 %; bench 1 takes the times from ngspice `.meas when` lines that print the absolute time with 6
#    significant digits (0.1 ps steps at 11 ns: up to 0.1 ps, 0.09 % of B's 113 ps at ff). Faults: a factor of 2;
#    READY's rise for its fall or CLK's rise for its fall (nanoseconds); READY's fall timed at 10 % or 90 % instead of
#    50 % (+4.9 to +5.9 %, -5.2 to -6.0 % on B, where READY is the last part). Min for max: the two inputs differ by
#    8.9 to 10.4 % on B and 5.6 to 6.9 % on B extracted (caught); on A dp and dn stay outside their band for the whole
#    CLK-low phase, both inputs report the window's length (1.985 ns at 250 MHz) and min and max are equal, so a
#    min-for-max swap cannot be told apart there: the energy and t_decision rows catch a min-for-max picker (bench 1
#    picks all three with one function), and the result's `min_for_max_visible` says per corner where this row could
#    not.
T_RESET_REL = 2e-3
#  - back_to_back_errors: a count, compared exactly (one wrong decision more or fewer differs). A swapped input sense
#    or swapped outputs turn right decisions into wrong ones (A extracted: 5 of 10 wrong at tt and ss).
B2B_ABS = 0
#  - OFFSET_ABS 2 mV per Monte Carlo sample: agreed within 0.33 mV on B (both views) and 0.95 mV on A (A has no reset
#    device on dp and dn, and the ramp decides with CLK running at 250 MHz while bench 1 decides once from the reset
#    OP: the likely cause of A's larger differences). Faults: the offset's sign (a sample moves by twice its offset) or
#    a factor of 2 (by its offset), seen on every sample whose offset exceeds 2 mV; OFFSET_MIN_SPREAD asks for at least
#    one sample past 4 mV, else the check cannot tell and fails (the samples' sigma is 12 to 25 mV).
OFFSET_ABS = 2e-3
OFFSET_MIN_SPREAD = 4e-3
#  - offset_sigma: SIGMA_REL x sigma plus the most the samples' own differences can move a sample standard deviation,
#    |d - mean(d)| / sqrt(n - 1), d the per-sample differences (independent - bench 1) over the n samples both list
#    (the reverse triangle inequality on the centred offsets: a sigma bench 1 computed from the samples it lists always
#    lies within, whatever n). SIGMA_REL 0.1 % is slack for rounding. Faults: a factor of 2 on the sigma alone (100 %;
#    the second term was 0.5 to 1.65 % of the sigma with 30 samples); n instead of n - 1 (1.7 % at 30 samples), caught
#    where the second term stays under 1.6 %: on B (0.96 to 1.46 %, both views) and on A except its schematic at ss
#    (1.65 %), where it would not be. A factor of 2 or a sign on the samples themselves moves the samples' rows (and
#    the second term with them).
SIGMA_REL = 1e-3

TOLERANCES = {
    "energy": ("rel", ENERGY_REL), "t_decision": ("rel", T_DECISION_REL), "t_reset": ("rel", T_RESET_REL),
    "back_to_back_errors": ("abs", B2B_ABS), "offset_sigma": ("rel", SIGMA_REL), "offset": ("abs", OFFSET_ABS),
    "mc_n": ("abs", 0), "mc_seed": ("abs", 0),
}
INPUT_FIGURES = ("energy", "t_decision", "t_reset")
FIGURES = INPUT_FIGURES + ("back_to_back_errors", "offset_sigma", "mc_n", "mc_seed")

SHARED = [
    "ngspice (the same program and its numerics; one thread per run)",
    "the kit's model library ([meta].model_library under $PDK_ROOT) and its spinit (.spiceinit)",
    "the DUT netlist file (the same bytes: netlist_sha256 equals the one bench 1 recorded)",
    "the specification spec/drsar.toml (each bench reads it with its own code)",
    "the Monte Carlo seeds N (read from bench 1's detail.mc.samples, so both simulate the same dies)",
    "drsar's shared helpers: tools.run (the subprocess call), netlist.env/fmt (jinja2, number printing), "
    "netlist.subckt_ports, spec.load/cell/corner",
]


# ------------------------------------------------------------------------------------------------ comparing
def _number(v: object) -> float | None:
    """A finite number, else None (a bool, a string, NaN, a missing value are not numbers)."""
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        return None
    return float(v)


def _kept(value: object, number: float | None) -> object:
    """What a row keeps of a value: the number, None, or the text of anything else (NaN is not JSON)."""
    return number if number is not None else (None if value is None else repr(value))


def row(figure: str, bench1: object, independent: object, extra: float = 0.0) -> dict:
    """One comparison: the difference (independent - bench 1) against the figure's tolerance (relative
    tolerances are taken of the independent value) plus `extra`. A value that is missing or not a number differs."""
    kind, tol = TOLERANCES[figure]
    a, b = _number(bench1), _number(independent)
    out = {"bench1": _kept(bench1, a), "independent": _kept(independent, b),
           "difference": None, "tolerance": None, "verdict": "differ", "note": ""}
    if a is None or b is None:
        out["note"] = ("bench 1 has no number here" if a is None else "the independent bench has no value")
        return out
    tolerance = (tol * abs(b) if kind == "rel" else tol) + extra
    out.update(difference=b - a, tolerance=tolerance, verdict="agree" if abs(b - a) <= tolerance else "differ")
    return out


def _samples(b1: dict) -> tuple[dict[int, dict], str]:
    """Bench 1's Monte Carlo samples by index ({index: {ngspice_seed, offset}}) and what is wrong with them."""
    try:
        raw = b1["detail"]["mc"]["samples"]
    except (KeyError, TypeError):
        return {}, "bench 1 has no detail.mc.samples"
    if not isinstance(raw, list):
        return {}, "bench 1's detail.mc.samples is not a list"
    out: dict[int, dict] = {}
    for s in raw:
        i = s.get("index") if isinstance(s, dict) else None
        n = s.get("ngspice_seed") if isinstance(s, dict) else None
        if isinstance(i, bool) or not isinstance(i, int) or isinstance(n, bool) or not isinstance(n, int) or i in out:
            return {}, f"bench 1's Monte Carlo sample {s!r} has no unique integer index and ngspice_seed"
        out[i] = {"ngspice_seed": n, "offset": s.get("offset")}
    seeds = [s["ngspice_seed"] for s in out.values()]
    if len(set(seeds)) != len(seeds):
        return {}, "bench 1's Monte Carlo samples repeat an ngspice seed (the same die twice)"
    return out, ""


def _offset_rows(b1_samples: dict[int, dict], problem: str, offsets: dict[int, dict]) -> tuple[list, list[str]]:
    rows, notes = [], []
    for i in sorted(set(b1_samples) | set(offsets)):
        b, m = b1_samples.get(i, {}), offsets.get(i, {})
        r = dict(row("offset", b.get("offset"), m.get("offset")), index=i,
                 ngspice_seed=b.get("ngspice_seed", m.get("ngspice_seed")))
        if i not in offsets:
            r["note"] = "not run by the independent bench"
        elif i not in b1_samples:
            r.update(verdict="differ", note="not in bench 1's samples")
        rows.append(r)
    if problem:
        notes.append(problem)
    spread = max((abs(m["offset"]) for m in offsets.values() if _number(m.get("offset")) is not None), default=0.0)
    if spread < OFFSET_MIN_SPREAD:
        notes.append(f"no sample's offset reaches {OFFSET_MIN_SPREAD * 1e3:g} mV: a sign or scale error of bench 1's "
                     f"offsets could not be seen")
    return rows, notes


def sigma_spread(differences: list[float | None]) -> float:
    """|d - mean(d)| / sqrt(n - 1) over the per-sample differences that are numbers: the most they can move a
    sample standard deviation (0 for fewer than 2)."""
    d = [x for x in differences if x is not None]
    if len(d) < 2:
        return 0.0
    m = sum(d) / len(d)
    return math.sqrt(sum((x - m) ** 2 for x in d) / (len(d) - 1))


def compare(b1: object, mine: dict, expect: dict) -> dict:
    """Bench 1's entry of one corner against the independent bench's figures of that corner.

    `mine`: energy, t_decision, t_reset, back_to_back_errors, offset_sigma and offsets ({index: {ngspice_seed,
    offset}}); `expect`: mc_n and mc_seed, the specification's Monte Carlo count and seed. Returns the rows of
    every figure (`figures`), of every sample (`offset_samples`) and `differences` (one line each; empty when all
    agree). A missing corner, key or sample, or a value that is not a number, is a difference."""
    b1 = b1 if isinstance(b1, dict) else {}
    figures = {f: row(f, b1.get(f), mine.get(f)) for f in INPUT_FIGURES + ("back_to_back_errors",)}
    b1_samples, problem = _samples(b1)
    samples, notes = _offset_rows(b1_samples, problem, mine.get("offsets", {}))
    figures["offset_sigma"] = row("offset_sigma", b1.get("offset_sigma"), mine.get("offset_sigma"),
                                  sigma_spread([r["difference"] for r in samples]))
    figures["mc_n"] = row("mc_n", b1.get("mc_n"), expect["mc_n"])
    figures["mc_seed"] = row("mc_seed", b1.get("mc_seed"), expect["mc_seed"])
    if _number(b1.get("mc_n")) is not None and len(b1_samples) != b1["mc_n"]:
        notes.append(f"bench 1 lists {len(b1_samples)} Monte Carlo samples for mc_n = {b1['mc_n']}")
    diffs = [f"{f}: bench 1 {_show(r['bench1'])}, independent {_show(r['independent'])}"
             + (f", |difference| {abs(r['difference']):.4g} > tolerance {r['tolerance']:.4g}"
                if r["difference"] is not None else f" ({r['note']})")
             for f, r in figures.items() if r["verdict"] != "agree"]
    diffs += [f"offset of sample {r['index']} (ngspice seed {r['ngspice_seed']}): bench 1 {_show(r['bench1'])}, "
              f"independent {_show(r['independent'])}" + (f" ({r['note']})" if r["note"] else "")
              for r in samples if r["verdict"] != "agree"]
    diffs += [f"offset: {n}" for n in notes]
    return {"figures": figures, "offset_samples": samples, "differences": diffs}


def _show(v: object) -> str:
    return f"{v:.6g}" if _number(v) is not None else repr(v)


def min_for_max_visible(runs: dict) -> dict[str, bool]:
    """Per figure of the two decision inputs: do their values differ by more than the tolerance?"""
    out = {}
    for f in INPUT_FIGURES:
        vals = [r[f] for r in runs.values() if _number(r.get(f)) is not None]
        out[f] = len(vals) == 2 and abs(vals[0] - vals[1]) > TOLERANCES[f][1] * max(abs(v) for v in vals)
    return out


# ------------------------------------------------------------------------------------------------ inputs
def load_bench1(path: Path, cell: str, view: str) -> tuple[dict, bytes]:
    """Bench 1's result file: a JSON object of this cell and view with a `corners` table; else DrsarError."""
    if not path.is_file():
        raise DrsarError(f"bench 1's result {rel(path)} is missing: run `drsar bench {cell}"
                         f"{' --extracted' if view == 'extracted' else ''} --mc N` first")
    data = path.read_bytes()
    try:
        b1 = json.loads(data)
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise DrsarError(f"bench 1's result {rel(path)} is not readable JSON ({exc.__class__.__name__})") from exc
    if not isinstance(b1, dict) or not isinstance(b1.get("corners"), dict):
        raise DrsarError(f"bench 1's result {rel(path)} has no `corners` table")
    if b1.get("cell") != cell or b1.get("view") != view:
        raise DrsarError(f"bench 1's result {rel(path)} is of cell {b1.get('cell')!r}, view {b1.get('view')!r}")
    return b1, data


def dut_path(cell: str, view: str) -> Path:
    d = cell_dir(cell)
    return d / "netlist" / f"{cell}.spice" if view == "schematic" else d / "pex" / f"{cell}_pex.spice"


def read_dut(spec: dict, cell: str, view: str, b1: dict) -> tuple[Path, bytes]:
    """The view's DUT netlist: the file bench 1 simulated (same sha256), with the specification's ports."""
    path = dut_path(cell, view)
    if not path.is_file():
        raise DrsarError(f"the {view} netlist {rel(path)} is missing")
    data = path.read_bytes()
    sha = hashlib.sha256(data).hexdigest()
    if b1.get("netlist") != rel(path) or b1.get("netlist_sha256") != sha:
        raise DrsarError(f"bench 1's result was made from {b1.get('netlist')!r} with sha256 "
                         f"{str(b1.get('netlist_sha256'))[:12]}, not {rel(path)} as it is now ({sha[:12]}): "
                         f"run `drsar bench` again first")
    ports = netlist.subckt_ports(data.decode(errors="replace"), cell, rel(path))
    if [p.upper() for p in ports] != [p.upper() for p in specmod.cell(spec, cell)["ports"]]:
        raise DrsarError(f"{rel(path)}: .subckt {cell} ports {' '.join(ports)} differ from the specification's")
    return path, data


# ------------------------------------------------------------------------------------------------ running
class _Progress:
    def __init__(self, view: str, total: int) -> None:
        self.lock, self.n, self.view, self.total = threading.Lock(), 0, view, total

    def done(self, what: str, seconds: float) -> None:
        with self.lock:
            self.n += 1
            print(f"crosscheck {self.view}: {self.n}/{self.total} {what} ({seconds:.1f} s)", flush=True)


def _tasks(setups: dict, b1: dict, samples: int | None) -> list[tuple]:
    """(kind, corner, samples) of every ngspice run: the decision inputs and the back-to-back run per corner, and
    bench 1's Monte Carlo samples in batches of RAMP_BATCH ((index, ngspice seed), ...)."""
    ramps, others = [], []
    for c in setups:
        others += [("tran", c, ()), ("b2b", c, ())]
        entry = b1["corners"].get(c)
        found, _ = _samples(entry if isinstance(entry, dict) else {})
        pairs = [(i, found[i]["ngspice_seed"]) for i in sorted(found)[:samples]]
        ramps += [("ramp", c, tuple(pairs[k:k + ind.RAMP_BATCH])) for k in range(0, len(pairs), ind.RAMP_BATCH)]
    return ramps + others     # the longest runs first


def _work(task: tuple, setups: dict, cell: str, base: Path, dut: bytes, spinit: str, lib: str) -> dict | list:
    kind, c, batch = task
    s = setups[c]
    folder = base / c / (kind if kind != "ramp" else f"ramp_{batch[0][0]}")
    if kind == "tran":
        text, plan = ind.render_decisions(s, cell, lib)
        ind.run_ngspice(folder, text, dut, spinit, raw="tran.raw")
        return ind.decision_figures(ind.read_raw(folder / "tran.raw", ind.decision_vectors(s)), s, plan)
    if kind == "b2b":
        text, plan = ind.render_b2b(s, cell, lib)
        ind.run_ngspice(folder, text, dut, spinit, raw="b2b.raw")
        names = [f"v({n}_bb)" for n in ("clk", "inp", "inn", "outp", "outn", "ready")]
        return ind.b2b_figures(ind.read_raw(folder / "b2b.raw", names), s, plan)
    text, plan = ind.render_ramps(s, cell, lib, list(batch))
    ind.ramps_done(ind.run_ngspice(folder, text, dut, spinit), list(batch), rel(folder))
    out = []
    for i, n in batch:
        waves = [ind.read_raw(folder / ind.ramp_raw(i, k), ind.RAMP_VECTORS) for k in range(len(plan["passes"]))]
        out.append(dict(ind.ramp_offset(waves, s, plan), index=i, ngspice_seed=n))
    return out


def run_all(setups: dict, b1: dict, cell: str, view: str, base: Path, dut: bytes, spinit: str, lib: str,
            jobs: int, samples: int | None) -> tuple[dict, dict]:
    """Every independent run, `jobs` at a time; (results by task, seconds by task)."""
    tasks = _tasks(setups, b1, samples)
    progress = _Progress(view, len(tasks))
    print(f"crosscheck {view}: {len(tasks)} ngspice runs at {', '.join(setups)}, {jobs} at a time", flush=True)

    def one(task):
        t0 = time.monotonic()
        res = _work(task, setups, cell, base, dut, spinit, lib)
        sec = time.monotonic() - t0
        progress.done(f"{task[1]} {task[0]}" + (f" samples {task[2][0][0]}-{task[2][-1][0]}" if task[2] else ""),
                      sec)
        return task, res, sec

    results, seconds = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = [pool.submit(one, t) for t in tasks]
        try:
            for f in as_completed(futs):
                task, res, sec = f.result()
                results[task], seconds[task] = res, sec
        except BaseException:
            for f in futs:
                f.cancel()
            raise
    return results, seconds


def corner_figures(c: str, results: dict) -> dict:
    """The independent bench's figures of corner `c` from the results of its runs."""
    tran, b2b = results[("tran", c, ())], results[("b2b", c, ())]
    offsets = {r["index"]: {"ngspice_seed": r["ngspice_seed"], "offset": r["offset"], "resolution": r["resolution"],
                            "passes": r["passes"]}
               for t, batch in results.items() if t[0] == "ramp" and t[1] == c for r in batch}
    return {**{f: tran[f] for f in INPUT_FIGURES}, "back_to_back_errors": b2b["back_to_back_errors"],
            "offset_sigma": ind.sample_sigma([o["offset"] for _, o in sorted(offsets.items())]), "offsets": offsets,
            "detail": {"decision_inputs": tran, "back_to_back": b2b}}


def _seconds(seconds: dict, wall: float) -> dict:
    """Wall time, and the mean time of an ngspice run of each kind (a ramp run holds RAMP_BATCH samples)."""
    by = {k: [sec for t, sec in seconds.items() if t[0] == k] for k in ("tran", "b2b", "ramp")}
    ramps = sum(len(t[2]) for t in seconds if t[0] == "ramp")
    return {"wall": wall, **{f"{k}_mean": (sum(v) / len(v) if v else None) for k, v in by.items()},
            "offset_samples": ramps, "per_offset_sample": (sum(by["ramp"]) / ramps if ramps else None)}


def crosscheck(spec: dict, cell: str, extracted: bool = False, jobs: int | None = None,
               corners: list[str] | None = None, samples: int | None = None) -> dict:
    """Run the crosscheck of one view, write build/<cell>/bench/crosscheck_<view>.json and return its content (with
    the independent figures in memory). `corners` (default [signoff].corners) and `samples` (default: every sample
    bench 1 ran, expected to be the specification's ci_samples) are for tests."""
    view = "extracted" if extracted else "schematic"
    jobs = jobs or os.cpu_count() or 1
    if jobs < 1:
        raise DrsarError(f"-j must be at least 1, got {jobs}")
    if samples is not None and samples < 2:
        raise DrsarError(f"the offset sigma needs at least 2 samples, got {samples}")
    names = list(corners) if corners else list(spec["signoff"]["corners"])
    setups = {c: ind.setup(spec, cell, c) for c in names}
    tools.require("ngspice")
    path = cell_dir(cell) / "bench" / f"{view}.json"
    b1, b1_bytes = load_bench1(path, cell, view)
    dut, dut_bytes = read_dut(spec, cell, view, b1)
    base = cell_dir(cell) / "bench" / "crosscheck" / view
    t0 = time.monotonic()
    results, seconds = run_all(setups, b1, cell, view, base, dut_bytes, ind.spinit_text(spec), ind.model_lib(spec),
                               jobs, samples)
    expect = {"mc_n": samples if samples is not None else setups[names[0]]["mc_samples"],
              "mc_seed": setups[names[0]]["mc_seed"]}
    out_corners, diffs = {}, []
    for c in names:
        mine = corner_figures(c, results)
        cmp = compare(b1["corners"].get(c), mine, expect)
        out_corners[c] = {**cmp["figures"], "offset_samples": cmp["offset_samples"],
                          "min_for_max_visible": min_for_max_visible(mine["detail"]["decision_inputs"]["runs"]),
                          "differences": cmp["differences"], "independent": mine}
        diffs += [f"{c}: {d}" for d in cmp["differences"]]
    out = {"cell": cell, "view": view, "netlist": rel(dut), "netlist_sha256": hashlib.sha256(dut_bytes).hexdigest(),
           "bench1": rel(path), "bench1_sha256": hashlib.sha256(b1_bytes).hexdigest(),
           "bench1_inputs_sha256": b1.get("inputs_sha256"), "corners": out_corners,
           "tolerances": {**{f: {"kind": k, "value": v} for f, (k, v) in TOLERANCES.items()},
                          "offset_sigma": {"kind": "rel", "value": SIGMA_REL,
                                           "plus": "the sample standard deviation of the per-sample differences"}},
           "tolerance_derivation": "drsar.bench.crosscheck (the comments above its tolerance constants)",
           "shared": SHARED, "differences": diffs, "seconds": _seconds(seconds, time.monotonic() - t0),
           "pass": not diffs}
    target = cell_dir(cell) / "bench" / f"crosscheck_{view}.json"
    tools.write_json(target, out, allow_nan=False)
    out["path"] = target
    return out


def main(spec: dict, cell: str, extracted: bool = False, jobs: int | None = None, corners: list[str] | None = None,
         samples: int | None = None) -> int:
    """`drsar crosscheck`: 0 when every row agrees, 1 when any differs (a DrsarError is exit 2 in the CLI)."""
    out = crosscheck(spec, cell, extracted, jobs, corners, samples)
    _print_summary(out)
    print(rel(out["path"]), flush=True)
    return 0 if out["pass"] else 1


def _print_summary(out: dict) -> None:
    for c, e in out["corners"].items():
        parts = []
        for f in FIGURES:
            r = e[f]
            parts.append(f"{f} {_show(r['bench1'])}/{_show(r['independent'])} {r['verdict']}")
        bad = sum(1 for r in e["offset_samples"] if r["verdict"] != "agree")
        print(f"crosscheck {out['view']} {c}: " + ", ".join(parts)
              + f", offsets {len(e['offset_samples']) - bad}/{len(e['offset_samples'])} agree", flush=True)
    sec = out["seconds"]
    if sec["per_offset_sample"] is not None:
        print(f"crosscheck {out['view']}: {sec['wall']:.0f} s in all; {sec['offset_samples']} offset samples, "
              f"{sec['per_offset_sample']:.2f} s of ngspice run time each", flush=True)
    for d in out["differences"]:
        print(f"DIFFERS: {d}", flush=True)
