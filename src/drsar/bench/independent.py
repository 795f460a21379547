"""The independent bench of a comparator cell: every judged figure measured a second time, for `drsar crosscheck`
(drsar.bench.crosscheck compares it with bench 1's result file).

The figures are the specification's (spec/drsar.toml, read here, never through bench 1's code):
  energy       (charge from VDD over one CLK period + charge the CLK source delivers while driving CLK high)
               x VDD, the greater of the two inputs [cells.<cell>.conditions].vin_decision
  t_decision   CLK rise 50 % -> READY rise 50 %, the greater of the two inputs
  t_reset      CLK fall 50 % until READY has fallen through 50 %, OUTP and OUTN are below outputs_below x VDD and
               every node of [cells.<cell>.reset] is back within `within` x VDD of its level, whichever is last,
               the greater of the two inputs
  back_to_back_errors  wrong decisions in the run of [cells.<cell>.back_to_back]
  offset       per Monte Carlo sample (the ngspice seeds N of bench 1's samples), and offset_sigma, their sample
               standard deviation

How it measures (what bench 1 does differently is written beside it):
- One ngspice run per corner for the decision inputs (check_tran.sp.j2), one for the back-to-back run (the same
  template), and one per RAMP_BATCH Monte Carlo samples (check_ramp.sp.j2). Nothing is measured in ngspice: every
  waveform goes to the binary raw file and is read with spicelib's raw reader (bench 1: ngspice `.meas` lines
  read from the log).
- CLK is a PWL source whose corner points `Clock` computes from the specification's frequency, duty and edge
  (bench 1: a PULSE source from its own clock arithmetic). The figures are read on cycle MEAS_CYCLE (bench 1
  reads another); the energy windows, the reset window and the read times are computed here.
- Energy: the source currents of the raw file integrated by the trapezoid rule in numpy over the windows
  (bench 1: `.meas integ`).
- Reset: each part's band, and the time from which the part stays in it until the window's end, found on the
  raw samples here; a part still outside its band when the next CLK rise begins makes the reset incomplete and
  t_reset the window's length (the value bench 1 reports then too, with its own `complete` flag).
- Back-to-back: the decisions read from the raw file when each CLK fall begins (bench 1: `.meas find` 10 ps
  before).
- Offset: the trip point of a slow ramp of INP - INN with CLK running at the specification's rate, in passes of
  finer steps, one decision per cycle, read from the raw files (bench 1: a bisection of static inputs, each step
  one decision from the reset OP with CLK high for 8 ns). Each sample's die is drawn with `setseed N` and
  `mc_source` in a process that runs RAMP_BATCH samples (bench 1: one process per sample with `.options
  seed=N`); on comp4 both ways gave the same offsets to the last bit, and the per-sample comparison with bench 1
  would show any sample that is another die.
- The worst of the two inputs is picked by `greater` here (bench 1: drsar.bench.run.worse).

What the two benches share (and so cannot catch in each other): ngspice 45 and its numerics, the kit's model
library and spinit, the DUT netlist file (the same bytes; its sha256 is compared), the specification, and the
Monte Carlo seeds N (read from bench 1's result, so both benches simulate the same dies). drsar.tools.run (the
subprocess call) and drsar.netlist.env/fmt (jinja2 and number printing) are the project's shared helpers.
"""
from __future__ import annotations

import math
import re
import shutil
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spec as specmod, tools
from ..errors import DrsarError
from ..netlist import env, fmt
from ..paths import kit_file, rel

# ------------------------------------------------------------------------------------------------ settings
LEAD = 1.0e-9          # s: CLK's first rise (50 %) after t = 0; CLK is low before it (the OP is the reset state)
CYCLES = 5             # CLK rises in the decision-input run (cycles 0 .. CYCLES - 1)
MEAS_CYCLE = 3         # the cycle whose decision, reset and energy are the figures (cycle 0 starts from the OP)
TRAN_STEP = 1e-12      # s: the decision-input and back-to-back runs' largest time step
# A decision is right when the output of the input's sign is above HIGH x VDD, the other below LOW x VDD and READY
# above HIGH x VDD, read when the CLK fall begins (the definition of back_to_back_errors).
HIGH = 0.9
LOW = 0.1
READY_LEVEL = 0.5      # READY's rise and fall are timed at 50 % VDD, CLK's edges too
# Offset ramp: passes of INP - INN ramping up by RAMP_STEPS[i] per CLK cycle. Pass 0 runs from -BRACKET to
# +BRACKET. Pass i > 0 starts (1 + duty) x the step of pass i - 1, plus PASS_MARGIN, under the input at which OUTP
# first rose in pass i - 1 (the trip point lies at most one step under the input of the first cycle decided high,
# and OUTP rises within that cycle's CLK-high phase, at most duty x one step later) and ends PASS_MARGIN above it
# (OUTP rises after the latch has taken its input). The offset is the last pass's trip point.
BRACKET = 0.3
RAMP_STEPS = (40e-3, 4e-3, 0.5e-3)
PASS_MARGIN = 1e-3     # V
RAMP_STEP = 20e-12     # s: the ramp runs' print step and largest time step
RAMP_BATCH = 10        # Monte Carlo samples per ngspice process (a fixed count: the batches never depend on cores)
RAMP_DONE = "CHECK_RAMP_DONE"
DECIDED = 0.5          # a ramp cycle counts as decided when |OUTP - OUTN| > DECIDED x VDD
CLOCK_CHECK = 0.5e-12  # s: CLK's 50 % crossings read from the raw file must lie this close to the computed ones

PORT_NETS = {"VDD": "vdd", "VSS": "0", "CLK": "clk", "INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn",
             "READY": "ready"}
_NODE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


# ------------------------------------------------------------------------------------------------ specification
def _number(tbl: object, key: str, where: str) -> float:
    v = tbl.get(key) if isinstance(tbl, dict) else None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise DrsarError(f"spec: {where}.{key} must be a finite number, got {v!r}")
    return float(v)


def _table(cdef: dict, key: str, where: str) -> dict:
    tbl = cdef.get(key)
    if not isinstance(tbl, dict):
        raise DrsarError(f"spec: [{where}.{key}] is missing")
    return tbl


def _budget(spec: dict, ref: object, where: str) -> float:
    """The limit (s) of the budget a dotted name ("budgets.timing.reset") names."""
    cur: object = spec
    for part in str(ref).split("."):
        if not isinstance(ref, str) or not isinstance(cur, dict) or part not in cur:
            raise DrsarError(f"spec: {where} names {ref!r}, which is not a table of the specification")
        cur = cur[part]
    if not isinstance(cur, dict) or cur.get("unit") != "s" or _number(cur, "limit", str(ref)) <= 0:
        raise DrsarError(f"spec: {where} names {ref}, which is not a positive time budget (unit \"s\")")
    return float(cur["limit"])


def _reset(cdef: dict, where: str, vdd: float) -> dict:
    tbl = _table(cdef, "reset", where)
    nodes = tbl.get("nodes")
    if not isinstance(nodes, list) or not nodes or not all(isinstance(n, str) and _NODE.fullmatch(n) for n in nodes):
        raise DrsarError(f"spec: {where}.reset.nodes must be a list of net names, got {nodes!r}")
    level = {"vdd": vdd, "vss": 0.0}.get(tbl.get("level")) if isinstance(tbl.get("level"), str) else None
    if level is None:
        raise DrsarError(f"spec: {where}.reset.level must be \"vdd\" or \"vss\", got {tbl.get('level')!r}")
    within = _number(tbl, "within", f"{where}.reset")
    below = _number(tbl, "outputs_below", f"{where}.reset")
    if not (0 < within < 1 and 0 < below < 1):
        raise DrsarError(f"spec: {where}.reset.within and outputs_below are fractions of VDD between 0 and 1")
    return {"nodes": [n.lower() for n in nodes], "level": level, "band": within * vdd, "outputs_below": below * vdd}


def _b2b(spec: dict, cdef: dict, where: str) -> dict:
    tbl = _table(cdef, "back_to_back", where)
    high_from = tbl.get("high_from")
    if not isinstance(high_from, list) or not high_from:
        raise DrsarError(f"spec: {where}.back_to_back.high_from must name budgets, got {high_from!r}")
    seq = tbl.get("vin_sequence")
    if not isinstance(seq, list) or not seq or not all(
            not isinstance(v, bool) and isinstance(v, (int, float)) and math.isfinite(v) and v != 0 for v in seq):
        raise DrsarError(f"spec: {where}.back_to_back.vin_sequence must be non-zero numbers, got {seq!r}")
    edge = _number(tbl, "input_edge", f"{where}.back_to_back")
    if edge <= 0:
        raise DrsarError(f"spec: {where}.back_to_back.input_edge must be positive")
    return {"high": sum(_budget(spec, r, f"{where}.back_to_back.high_from") for r in high_from),
            "low": _budget(spec, tbl.get("low_from"), f"{where}.back_to_back.low_from"),
            "sequence": [float(v) for v in seq], "input_edge": edge}


def setup(spec: dict, cell: str, corner: str) -> dict:
    """Everything the independent bench takes from the specification for `cell` at `corner`."""
    cdef = specmod.cell(spec, cell)
    cor = specmod.corner(spec, corner)
    where = f"cells.{cell}"
    cond = _table(cdef, "conditions", where)
    s = {k: _number(cond, k, f"{where}.conditions") for k in ("vcm", "cload", "fclk", "duty", "tedge")}
    vin = cond.get("vin_decision")
    if not isinstance(vin, list) or len(vin) != 2 or not all(
            not isinstance(v, bool) and isinstance(v, (int, float)) and math.isfinite(v) for v in vin) \
            or not min(vin) < 0 < max(vin):
        raise DrsarError(f"spec: {where}.conditions.vin_decision must be one positive and one negative number")
    ports = cdef.get("ports")
    if not isinstance(ports, list) or sorted(ports) != sorted(PORT_NETS):
        raise DrsarError(f"spec: {where}.ports must be the comparator's ports {', '.join(PORT_NETS)}, got {ports!r}")
    mc = _table(cdef, "mc", where)
    if not all(isinstance(mc.get(k), int) and not isinstance(mc.get(k), bool) for k in ("ci_samples", "ci_seed")):
        raise DrsarError(f"spec: {where}.mc.ci_samples and ci_seed must be integers")
    s.update({"corner": {"name": corner, "model": cor["model"], "model_mc": cor["model_mc"]},
              "vdd": float(cor["vdd"]), "temp": float(cor["temp"]), "vin": [float(v) for v in vin],
              "ports": list(ports), "mc_samples": mc["ci_samples"], "mc_seed": mc["ci_seed"]})
    if not (0 < s["duty"] < 1 and s["fclk"] > 0 and s["tedge"] > 0 and s["cload"] >= 0 and 0 < s["vcm"] < s["vdd"]):
        raise DrsarError(f"spec: {where}.conditions: fclk and tedge positive, duty in (0, 1), vcm inside the supply")
    s["reset"] = _reset(cdef, where, s["vdd"])
    s["b2b"] = _b2b(spec, cdef, where)
    return s


# ------------------------------------------------------------------------------------------------ clock
@dataclass(frozen=True)
class Clock:
    """A CLK of straight edges: `high` from the rise's 50 % point to the fall's, `low` from the fall's to the next
    rise's, each edge `edge` long (0 to 100 %), the first rise's 50 % point at `first`."""
    high: float
    low: float
    edge: float
    first: float

    def __post_init__(self) -> None:
        if not (self.high > self.edge > 0 and self.low > self.edge and self.first > self.edge / 2):
            raise DrsarError(f"CLK: phases {self.high:.4g} s / {self.low:.4g} s must exceed the edge {self.edge:.4g} s")

    @property
    def period(self) -> float:
        return self.high + self.low

    def rise50(self, k: int) -> float:
        return self.first + k * self.period

    def fall50(self, k: int) -> float:
        return self.rise50(k) + self.high

    def rise_begins(self, k: int) -> float:
        return self.rise50(k) - self.edge / 2

    def fall_begins(self, k: int) -> float:
        return self.fall50(k) - self.edge / 2

    def pwl(self, cycles: int, vdd: float) -> list[tuple[float, float]]:
        """PWL points of `cycles` CLK pulses from t = 0 (low), low after the last."""
        pts = [(0.0, 0.0)]
        for k in range(cycles):
            pts += [(self.rise_begins(k), 0.0), (self.rise_begins(k) + self.edge, vdd),
                    (self.fall_begins(k), vdd), (self.fall_begins(k) + self.edge, 0.0)]
        return pts


def spec_clock(s: dict) -> Clock:
    """The specification's CLK: fclk, duty (50 % to 50 %) and edge."""
    period = 1.0 / s["fclk"]
    return Clock(high=s["duty"] * period, low=(1 - s["duty"]) * period, edge=s["tedge"], first=LEAD)


def b2b_clock(s: dict) -> Clock:
    """The back-to-back CLK: high for the sum of the budgets high_from names, low for low_from's."""
    return Clock(high=s["b2b"]["high"], low=s["b2b"]["low"], edge=s["tedge"], first=LEAD)


# ------------------------------------------------------------------------------------------------ decks
def _dut(s: dict, tag: str, clk: list, inputs: list, note: str, probes: list[str]) -> dict:
    nets = {p: (PORT_NETS[p] if p == "VSS" else f"{PORT_NETS[p]}_{tag}") for p in PORT_NETS}
    saves = [f"v({n}_{tag})" for n in ("clk", "outp", "outn", "ready")] + probes
    return {"tag": tag, "clk": clk, "inputs": inputs, "note": note, "ports": [nets[p] for p in s["ports"]],
            "saves": saves}


def _split(s: dict, vd: float) -> tuple[float, float]:
    return s["vcm"] + vd / 2, s["vcm"] - vd / 2


def _deck(s: dict, cell: str, lib: str, duts: list[dict], tstop: float) -> str:
    return env().get_template("check_tran.sp.j2").render(
        cell=cell, corner=s["corner"], s=s, lib=lib, duts=duts, fmt=fmt, tstep=TRAN_STEP, tstop=tstop)


def input_tag(i: int) -> str:
    return f"d{i}"


def render_decisions(s: dict, cell: str, lib: str) -> tuple[str, dict]:
    """The decision-input run: one DUT per entry of vin_decision, each with its own VDD, CLK, inputs and loads."""
    clk = spec_clock(s)
    tstop = clk.rise50(CYCLES - 1)
    duts = []
    for i, vd in enumerate(s["vin"]):
        tag = input_tag(i)
        p, n = _split(s, vd)
        probes = [f"i(vdd_{tag})", f"i(vclk_{tag})"] + [f"v(x{tag}.{node})" for node in s["reset"]["nodes"]]
        duts.append(_dut(s, tag, clk.pwl(CYCLES, s["vdd"]), [("inp", [(0.0, p), (tstop, p)]),
                                                            ("inn", [(0.0, n), (tstop, n)])],
                         f"decision input INP - INN = {fmt(vd)} V", probes))
    return _deck(s, cell, lib, duts, tstop), {"clock": clk, "tstop": tstop}


def render_b2b(s: dict, cell: str, lib: str) -> tuple[str, dict]:
    """The back-to-back run: INP - INN steps at each CLK fall 50 % (in input_edge) to the next of the sequence."""
    clk = b2b_clock(s)
    seq, edge = s["b2b"]["sequence"], s["b2b"]["input_edge"]
    pts = [(0.0, seq[0])]
    for k in range(len(seq) - 1):
        pts += [(clk.fall50(k), seq[k]), (clk.fall50(k) + edge, seq[k + 1])]
    tstop = clk.fall50(len(seq) - 1)
    inputs = [("inp", [(t, _split(s, v)[0]) for t, v in pts]), ("inn", [(t, _split(s, v)[1]) for t, v in pts])]
    dut = _dut(s, "bb", clk.pwl(len(seq), s["vdd"]), inputs, "back-to-back run", ["v(inp_bb)", "v(inn_bb)"])
    return _deck(s, cell, lib, [dut], tstop), {"clock": clk, "tstop": tstop}


def ramp_passes(s: dict, clk: Clock) -> list[dict]:
    """The offset ramp's passes: step (V per cycle), cycles, rate (V/s), and where it starts: `base` (pass 0: the
    ramp's value at t = 0) or `below` (pass i > 0: how far under the previous pass's first OUTP rise it starts
    at the first CLK rise; `shift` is the same referred to t = 0)."""
    passes = []
    for i, step in enumerate(RAMP_STEPS):
        rate = step / clk.period
        if i == 0:
            cycles = int(math.ceil(2 * BRACKET / step - 1e-9)) + 1
            p = {"base": -BRACKET - rate * clk.rise50(0)}
        else:
            below = (1 + s["duty"]) * RAMP_STEPS[i - 1] + PASS_MARGIN
            cycles = int(math.ceil((below + PASS_MARGIN) / step - 1e-9)) + 1
            p = {"below": below, "shift": below + rate * clk.rise50(0)}
        passes.append(dict(p, step=step, rate=rate, cycles=cycles, stop=clk.fall50(cycles - 1)))
    return passes


def ramp_raw(index: int, k: int) -> str:
    """The raw file of pass k of sample `index`."""
    return f"s{index}_pass{k}.raw"


def render_ramps(s: dict, cell: str, lib: str, samples: list[tuple[int, int]]) -> tuple[str, dict]:
    """The offset ramps of Monte Carlo samples [(index, ngspice seed N), ...] in one ngspice process, with the
    corner's mismatch model; each sample's die is drawn by `setseed N` and `mc_source`."""
    clk = spec_clock(s)
    passes = ramp_passes(s, clk)
    text = env().get_template("check_ramp.sp.j2").render(
        cell=cell, corner=s["corner"], s=s, lib=lib, fmt=fmt, samples=[(int(i), int(n)) for i, n in samples],
        ports=[PORT_NETS[p] for p in s["ports"]], clk=clk.pwl(max(p["cycles"] for p in passes), s["vdd"]),
        bracket=BRACKET, passes=passes, raw=ramp_raw, half=READY_LEVEL * s["vdd"], tstep=RAMP_STEP,
        tmax=RAMP_STEP, done=RAMP_DONE)
    return text, {"clock": clk, "passes": passes, "samples": list(samples)}


def ramps_done(log: str, samples: list[tuple[int, int]], where: str) -> None:
    """Every sample of a ramp run must have reached its end line (RAMP_DONE index seed)."""
    done = set(re.findall(rf"(?m)^{RAMP_DONE}\s+(\d+)\s+(\d+)\s*$", log))
    missing = [i for i, n in samples if (str(i), str(n)) not in done]
    if missing:
        raise DrsarError(f"offset ramp in {where}: ngspice did not finish sample(s) {', '.join(map(str, missing))}")


# ------------------------------------------------------------------------------------------------ running
_TROUBLE = re.compile(r"(?im)timestep too small|simulation\(s\) aborted|no such vector|^\s*error\b.*$|"
                      r"^.*\bfatal\b.*$|could not find|unknown (?:sub)?circuit|can't find")


def run_ngspice(folder: Path, deck: str, dut: bytes, spinit: str, raw: str | None = None) -> str:
    """Run `deck` in a fresh `folder` (the DUT as dut.spice, the kit's spinit plus one thread as .spiceinit) and
    return the log; an error, an aborted analysis or a missing vector in the log is a DrsarError."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "dut.spice").write_bytes(dut)
    (folder / ".spiceinit").write_text(spinit + "\n* drsar crosscheck: one thread per ngspice run\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    log = folder / "ngspice.log"
    tools.run(["ngspice", "-b"] + (["-r", raw] if raw else []) + ["deck.sp"], cwd=folder, log=log)
    text = log.read_text(errors="replace")
    bad = _TROUBLE.search(text)
    if bad:
        raise DrsarError(f"ngspice in {rel(folder)}: '{bad.group(0).strip()}' (see ngspice.log)")
    return text


def spinit_text(spec: dict) -> str:
    return kit_file(spec["meta"]["process"], "libs.tech/combined/spinit").read_text()


def model_lib(spec: dict) -> str:
    return str(kit_file(spec["meta"]["process"], spec["meta"].get("model_library", "")))


# ------------------------------------------------------------------------------------------------ raw files
def read_raw(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """The named vectors (and "time") of ngspice's binary raw file at `path`, read with spicelib's RawRead.

    One transient plot, every named vector present, a time axis that never goes back and only finite values:
    anything else is a DrsarError."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise DrsarError(f"raw file {rel(path)} is missing")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots = raw.get_nr_plots()
        plot = raw.get_plot_name() if plots else ""
        have = {n.lower(): n for n in raw.get_trace_names()}
        t = np.asarray(raw.get_axis(), dtype=float)
        waves = {n: np.asarray(raw.get_wave(have[n.lower()]), dtype=float) for n in names if n.lower() in have}
    except Exception as exc:   # spicelib raises its own and several built-in types on a bad file
        raise DrsarError(f"raw file {rel(path)}: spicelib cannot read it ({exc.__class__.__name__}: {exc})") from exc
    if plots != 1 or plot.strip().lower() != "transient analysis":
        raise DrsarError(f"raw file {rel(path)}: expected one transient plot, found {plots} ({plot!r})")
    missing = [n for n in names if n not in waves]
    if missing:
        raise DrsarError(f"raw file {rel(path)} has no vector {', '.join(missing)}")
    if t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise DrsarError(f"raw file {rel(path)}: its time axis is not a finite, non-decreasing list")
    for n, w in waves.items():
        if w.shape != t.shape or not np.all(np.isfinite(w)):
            raise DrsarError(f"raw file {rel(path)}: vector {n} has {w.size} values for {t.size} times or a "
                             f"value that is not finite")
    waves["time"] = t
    return waves


# ------------------------------------------------------------------------------------------------ waveforms
def at(t: np.ndarray, y: np.ndarray, t0: float) -> float:
    """y at t0 (linear between samples); t0 outside the simulated time is an error."""
    if not t[0] <= t0 <= t[-1]:
        raise DrsarError(f"waveform: t = {t0:.6g} s lies outside the simulated 0 .. {t[-1]:.6g} s")
    return float(np.interp(t0, t, y))


def _window(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """The samples strictly inside (t0, t1) with the values at t0 and t1 added at the ends."""
    inside = (t > t0) & (t < t1)
    return (np.concatenate(([t0], t[inside], [t1])),
            np.concatenate(([at(t, y, t0)], y[inside], [at(t, y, t1)])))


def crossing(t: np.ndarray, y: np.ndarray, level: float, rising: bool, t0: float, t1: float) -> float | None:
    """The first time in [t0, t1] at which y passes `level` going up (rising) or down, or None."""
    tw, yw = _window(t, y, t0, t1)
    before, after = (yw[:-1] < level, yw[1:] >= level) if rising else (yw[:-1] > level, yw[1:] <= level)
    idx = np.nonzero(before & after)[0]
    if idx.size == 0:
        return None
    j = int(idx[0])
    return float(tw[j] + (level - yw[j]) * (tw[j + 1] - tw[j]) / (yw[j + 1] - yw[j]))


def integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """The integral of y from t0 to t1 (trapezoids over the samples)."""
    tw, yw = _window(t, y, t0, t1)
    return float(np.sum((tw[1:] - tw[:-1]) * (yw[1:] + yw[:-1]) / 2))


def back_in_band(t: np.ndarray, y: np.ndarray, lo: float, hi: float, t0: float, t1: float) -> float | None:
    """The time from which y stays within [lo, hi] until t1, looking from t0 on: t0 when it never left the band,
    None when it is outside the band at t1."""
    tw, yw = _window(t, y, t0, t1)
    out = (yw < lo) | (yw > hi)
    if out[-1]:
        return None
    if not out.any():
        return t0
    j = int(np.nonzero(out)[0][-1])
    edge = lo if yw[j] < lo else hi
    return float(tw[j] + (edge - yw[j]) * (tw[j + 1] - tw[j]) / (yw[j + 1] - yw[j]))


def greater(values: dict[str, float | None]) -> tuple[str | None, float | None]:
    """The greatest of the values (the worse one for a figure limited from above) and its key; None when any
    value is missing (a figure that was not measured is never the better one)."""
    if not values or any(v is None for v in values.values()):
        return None, None
    key = sorted(values, key=lambda k: values[k])[-1]
    return key, values[key]


def _clock_edge(t: np.ndarray, y: np.ndarray, want: float, level: float, rising: bool, what: str) -> float:
    got = crossing(t, y, level, rising, want - 0.1e-9, want + 0.1e-9)
    if got is None or abs(got - want) > CLOCK_CHECK:
        raise DrsarError(f"waveform: the CLK {what} 50 % point lies at {got!r} s, computed {want:.6g} s")
    return got


# ------------------------------------------------------------------------------------------------ figures
def _reset_parts(s: dict, tag: str) -> list[tuple[str, str, float, float]]:
    """(part, vector, band low, band high) of the reset of the DUT `tag`."""
    vdd, r = s["vdd"], s["reset"]
    parts = [("ready", f"v(ready_{tag})", -math.inf, READY_LEVEL * vdd)]
    parts += [(o, f"v({o}_{tag})", -math.inf, r["outputs_below"]) for o in ("outp", "outn")]
    parts += [(n, f"v(x{tag}.{n})", r["level"] - r["band"], r["level"] + r["band"]) for n in r["nodes"]]
    return parts


def decision_vectors(s: dict) -> list[str]:
    out = []
    for i in range(len(s["vin"])):
        tag = input_tag(i)
        out += [f"v(clk_{tag})", f"v(ready_{tag})", f"i(vdd_{tag})", f"i(vclk_{tag})"]
        out += [v for _, v, _, _ in _reset_parts(s, tag) if v not in out]
    return out


def _right(vd: float, vop: float, von: float, vrd: float, vdd: float) -> bool:
    win, lose = (vop, von) if vd > 0 else (von, vop)
    return bool(win > HIGH * vdd and lose < LOW * vdd and vrd > HIGH * vdd)


def cycle_figures(w: dict, s: dict, clk: Clock, tag: str, vd: float, k: int) -> dict:
    """Energy, decision time, reset time (with its parts) and the decision of DUT `tag` on cycle k."""
    t, vdd = w["time"], s["vdd"]
    half = READY_LEVEL * vdd
    t_up = _clock_edge(t, w[f"v(clk_{tag})"], clk.rise50(k), half, True, f"rise of cycle {k}")
    t_dn = _clock_edge(t, w[f"v(clk_{tag})"], clk.fall50(k), half, False, f"fall of cycle {k}")
    t_next = clk.rise_begins(k + 1)
    ready_up = crossing(t, w[f"v(ready_{tag})"], half, True, t_up, t_next)
    q_vdd = -integral(t, w[f"i(vdd_{tag})"], clk.rise_begins(k), t_next)
    q_clk = -integral(t, w[f"i(vclk_{tag})"], clk.rise_begins(k), clk.fall_begins(k))
    parts = {}
    for name, vec, lo, hi in _reset_parts(s, tag):
        back = back_in_band(t, w[vec], lo, hi, t_dn, t_next)
        parts[name] = None if back is None else back - t_dn
    t_read = clk.fall_begins(k)
    vop, von, vrd = (at(t, w[f"v({n}_{tag})"], t_read) for n in ("outp", "outn", "ready"))
    return {"vin": vd, "q_vdd": q_vdd, "q_clk": q_clk, "energy": (q_vdd + q_clk) * vdd,
            "t_decision": None if ready_up is None else ready_up - t_up, **reset_time(parts, t_next - t_dn),
            "outp": vop, "outn": von, "ready": vrd, "decided_right": _right(vd, vop, von, vrd, vdd)}


def reset_time(parts: dict[str, float | None], window: float) -> dict:
    """t_reset from the time each part is back in its band (None: not back by the window's end): the last of
    them and which part it is; when a part is not back, t_reset is the window's length and the reset incomplete."""
    never = [p for p, v in parts.items() if v is None]
    last, t = (None, window) if never else greater(parts)
    return {"t_reset": t, "t_reset_complete": not never, "t_reset_never_back": never, "t_reset_last": last,
            "t_reset_parts": parts}


def decision_figures(w: dict, s: dict, plan: dict) -> dict:
    """The figures of the decision-input run: each input's values on MEAS_CYCLE (and, to show that the run has
    settled, on the cycles before it), and energy, t_decision and t_reset as the greater of the two inputs."""
    clk = plan["clock"]
    runs = {}
    for i, vd in enumerate(s["vin"]):
        tag = input_tag(i)
        r = cycle_figures(w, s, clk, tag, vd, MEAS_CYCLE)
        r["earlier_cycles"] = {k: {q: cycle_figures(w, s, clk, tag, vd, k)[q]
                                   for q in ("energy", "t_decision", "t_reset")} for k in range(1, MEAS_CYCLE)}
        runs[f"{vd:+g}"] = r
    out = {}
    for q in ("energy", "t_decision", "t_reset"):
        key, val = greater({k: r[q] for k, r in runs.items()})
        out[q] = val
        out[f"{q}_input"] = key
    out["t_reset_complete"] = all(r["t_reset_complete"] for r in runs.values())
    out["runs"] = runs
    return out


def b2b_figures(w: dict, s: dict, plan: dict) -> dict:
    """Each decision of the back-to-back run read when its CLK fall begins, and the count of wrong ones."""
    clk, t, vdd = plan["clock"], w["time"], s["vdd"]
    decisions = []
    for k, vd in enumerate(s["b2b"]["sequence"]):
        t_read = clk.fall_begins(k)
        vin = at(t, w["v(inp_bb)"], t_read) - at(t, w["v(inn_bb)"], t_read)
        if abs(vin - vd) > 1e-9:
            raise DrsarError(f"back-to-back run: INP - INN is {vin:.6g} V at decision {k}, the sequence says {vd:g} V")
        vop, von, vrd = (at(t, w[f"v({n}_bb)"], t_read) for n in ("outp", "outn", "ready"))
        decisions.append({"index": k, "vin": vd, "outp": vop, "outn": von, "ready": vrd,
                          "right": _right(vd, vop, von, vrd, vdd)})
    return {"back_to_back_errors": sum(1 for d in decisions if not d["right"]), "decisions": decisions}


RAMP_VECTORS = ["v(clk)", "v(outp)", "v(outn)", "v(vd)"]


def ramp_decisions(w: dict, s: dict, clk: Clock, cycles: int, what: str) -> tuple[list[float], list[int]]:
    """INP - INN at each CLK rise 50 % and the decision of that cycle (1: OUTP high), read when its fall begins."""
    t, vdd = w["time"], s["vdd"]
    vds, dec = [], []
    for k in range(cycles):
        _clock_edge(t, w["v(clk)"], clk.rise50(k), READY_LEVEL * vdd, True, f"rise of {what} cycle {k}")
        vop, von = at(t, w["v(outp)"], clk.fall_begins(k)), at(t, w["v(outn)"], clk.fall_begins(k))
        if abs(vop - von) < DECIDED * vdd:
            raise DrsarError(f"offset ramp: {what} cycle {k} undecided (OUTP {vop:.4g} V, OUTN {von:.4g} V)")
        vds.append(at(t, w["v(vd)"], clk.rise50(k)))
        dec.append(1 if vop > von else 0)
    return vds, dec


def trip_point(vds: list[float], dec: list[int], what: str) -> tuple[float, float]:
    """Where the decisions flip: they must go low ... low high ... high, once. (mid-point, bracket width)."""
    flips = [k for k in range(1, len(dec)) if dec[k] != dec[k - 1]]
    if len(flips) != 1 or dec[0] != 0 or dec[-1] != 1:
        raise DrsarError(f"offset ramp: the {what} decisions do not flip once from OUTN high to OUTP high "
                         f"({''.join(map(str, dec))})")
    k = flips[0]
    return (vds[k - 1] + vds[k]) / 2, vds[k] - vds[k - 1]


def ramp_offset(waves: list[dict], s: dict, plan: dict) -> dict:
    """The sample's offset (INP - INN at the trip point) from the last pass. Every pass must start decided low
    and end decided high with one flip: a pass placed where the trip point is not fails here. (The passes' trip
    points differ by a few tenths of their steps: a ramp that climbs fast reaches the latch a little late, and the
    decisions before leave a little history in the latch.)"""
    trips = []
    for i, (w, p) in enumerate(zip(waves, plan["passes"])):
        trips.append(trip_point(*ramp_decisions(w, s, plan["clock"], p["cycles"], f"pass-{i}"), f"pass-{i}"))
    return {"offset": trips[-1][0], "resolution": trips[-1][1], "passes": [m for m, _ in trips]}


def sample_sigma(offsets: list[float]) -> float | None:
    """The sample standard deviation (n - 1 in the denominator); None for fewer than 2 offsets."""
    return statistics.stdev(offsets) if len(offsets) >= 2 else None
