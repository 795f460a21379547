"""The behavioural offset-double-conversion model of drsar fft: its settings, read from the specification, and
one Monte Carlo draw run at every sign-off corner.

A draw is one die: each capacitor of both sides drawn once (kit mismatch or the stress sigma), the same die at
every corner (each corner has its own V_REF = supply and temperature). At each corner the draw runs twice,
noise off (no kT/C, no comparator noise) and noise on. Each run:
  1. converts a calibration record (a sine of the test amplitude at fs x [model].calibration_updates_ratio,
     incommensurate with fs so its phases cover the circle) with ODC, and runs the LMS on it (drsar.system.lms);
  2. converts the coherent test record (fft_points, the prime bin nearest fin_target, amplitude_dbfs) with ODC,
     and once more without ODC (C_P held at V_CM);
  3. gives the FFT figures of four modes: "before" (ODC on, planned weights), "after" (ODC on, LMS weights: the
     binding rows), "frozen_odc_off" (one conversion a sample, LMS weights frozen: the mode of the 35 MS/s
     stretch row) and "true" (ODC on, the draw's own weights).
Every random stream comes from numpy's SeedSequence of (seed, mismatch case, draw index): the same command gives
the same figures on any number of workers.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import DrsarError
from . import converter as cv, dac, kit, lms, sinefit, spectrum

MODES = ("before", "after", "frozen_odc_off", "true")
NOISE = ("off", "on")
MISMATCH = ("kit", "stress")
CASE_ID = {"kit": 1, "stress": 2, "sweep": 3, "noise_check": 4}


@dataclass(frozen=True)
class Corner:
    name: str
    vref: float
    temp: float


@dataclass(frozen=True)
class Settings:
    nominal: dac.Array
    corners: tuple[Corner, ...]
    fs: float
    n: int
    k: int
    amplitude: float              # fraction of V_REF (differential peak)
    cal_ratio: float
    cal_updates: int
    schedule: tuple[tuple[float, float, int], ...]
    pinned: int                   # 0-based
    comp_names: tuple[str, ...]
    of_step: np.ndarray           # comparator index of each decision
    noise: np.ndarray             # V, each comparator's input-referred noise
    offset_pattern: np.ndarray    # V, each comparator's residual offset on even draws (mirrored on odd ones)
    stress_sigma: float
    mim: kit.MimMismatch | None = None

    @property
    def fin(self) -> float:
        return self.k * self.fs / self.n

    def with_(self, **kw) -> "Settings":
        from dataclasses import replace
        return replace(self, **kw)


def _model_section(spec: dict) -> dict:
    m = spec.get("model")
    if not isinstance(m, dict):
        raise DrsarError("spec: there is no [model] section")
    return m


def _pos(m: dict, key: str, typ=(int, float)) -> float:
    v = m.get(key)
    if isinstance(v, bool) or not isinstance(v, typ) or not v > 0:
        raise DrsarError(f"spec: model.{key} must be a positive number, got {v!r}")
    return v


def noise_limits(spec: dict) -> np.ndarray:
    """Each comparator's derived noise limit (V), [budgets.comparators.<name>.noise].limit, in the
    comparators' order; DrsarError naming the first that is missing."""
    out = []
    for name in dac.comparator_names(spec):
        try:
            v = spec["budgets"]["comparators"][name]["noise"]["limit"]
        except (KeyError, TypeError):
            raise DrsarError(f"spec: budgets.comparators.{name}.noise has no limit (derive it: drsar budget)") from None
        out.append(float(v))
    return np.array(out)


def offset_pattern(spec: dict, names: list[str], diff: float | list[float] | None = None) -> np.ndarray:
    """Residual offsets (V) with the given difference at each boundary between neighbouring comparators (in
    step order: the first decisions' comparator first), signs alternating, the first decisions' comparator at 0.
    diff defaults to the binding offset row's limit at every boundary."""
    if diff is None:
        diff = float(spec["rows"]["offset_diff"]["limit"])
    order = []
    for s in dac.step_map(spec, int(spec["dac"]["steps"])):
        if s["comparator"] not in order:
            order.append(s["comparator"])
    diffs = [diff] * (len(order) - 1) if np.isscalar(diff) else list(diff)
    if len(diffs) != len(order) - 1:
        raise DrsarError(f"offset pattern: {len(order) - 1} boundaries, {len(diffs)} differences given")
    off = {order[0]: 0.0}
    for i, name in enumerate(order[1:]):
        off[name] = off[order[i]] + (-1) ** (i + 1) * diffs[i]
    return np.array([off[n] for n in names])


def settings(spec: dict, noise: np.ndarray | None = None, with_kit: bool = True) -> Settings:
    m = _model_section(spec)
    arr = dac.from_spec(spec)
    nsteps = int(spec["dac"]["steps"])
    names = dac.comparator_names(spec)
    smap = dac.step_map(spec, nsteps)
    of_step = np.array([names.index(s["comparator"]) for s in smap])
    if m.get("vref") != "vdd":
        raise DrsarError(f"spec: model.vref must be 'vdd' (the DAC switches to the corner's supply), got {m.get('vref')!r}")
    corners = tuple(Corner(c, float(spec["corners"][c]["vdd"]), float(spec["corners"][c]["temp"]))
                    for c in spec["signoff"]["corners"])
    fs, n = float(_pos(m, "fs")), int(_pos(m, "fft_points", int))
    k = spectrum.prime_bin(float(_pos(m, "fin_target")), fs, n)
    amp_db = m.get("amplitude_dbfs")
    if isinstance(amp_db, bool) or not isinstance(amp_db, (int, float)) or amp_db >= 0:
        raise DrsarError(f"spec: model.amplitude_dbfs must be a negative number, got {amp_db!r}")
    ratio = float(_pos(m, "calibration_updates_ratio"))
    if ratio >= 0.5:
        raise DrsarError("spec: model.calibration_updates_ratio must be below 0.5 (a frequency below fs/2)")
    sched = tuple(lms.schedule_of(m))
    pinned = m.get("pinned_step")
    if isinstance(pinned, bool) or not isinstance(pinned, int) or not 1 <= pinned <= nsteps - 1:
        raise DrsarError(f"spec: model.pinned_step must be a switched step 1..{nsteps - 1}, got {pinned!r}")
    stress = float(_pos(m, "stress_sigma_rel"))
    if m.get("offsets") != "binding row, alternating":
        raise DrsarError("spec: model.offsets must be 'binding row, alternating'")
    return Settings(nominal=arr, corners=corners, fs=fs, n=n, k=k, amplitude=10 ** (amp_db / 20), cal_ratio=ratio,
                    cal_updates=sum(c for *_, c in sched), schedule=sched, pinned=pinned - 1,
                    comp_names=tuple(names), of_step=of_step,
                    noise=noise_limits(spec) if noise is None else np.asarray(noise, dtype=float),
                    offset_pattern=offset_pattern(spec, names), stress_sigma=stress,
                    mim=kit.read(spec) if with_kit else None)


# --------------------------------------------------------------------------------------------- one draw
def rel_sigma_of(st: Settings, mismatch: str):
    if mismatch == "kit":
        if st.mim is None:
            raise DrsarError("the kit's MIM mismatch was not read")
        return lambda name, c: st.mim.rel_sigma(c)
    if mismatch == "stress":
        return lambda name, c: st.stress_sigma
    if mismatch == "none":
        return None
    raise DrsarError(f"unknown mismatch case {mismatch!r}")


def draw_sides(st: Settings, mismatch: str, rng: np.random.Generator) -> tuple[dac.Array, dac.Array]:
    """Both sides of one die (the nominal array for mismatch 'none')."""
    rel = rel_sigma_of(st, mismatch)
    if rel is None:
        return st.nominal, st.nominal
    sides = []
    for _ in range(2):
        names = list(st.nominal.caps)
        z = rng.standard_normal(len(names))
        sides.append(st.nominal.scaled({nm: 1.0 + rel(nm, st.nominal.caps[nm]) * zi for nm, zi in zip(names, z)}))
    return sides[0], sides[1]


def die_at(pos: dac.Array, neg: dac.Array, corner: Corner) -> cv.Die:
    var = dac.ktc_variance(pos, corner.temp) + dac.ktc_variance(neg, corner.temp)
    return cv.Die(pos=pos, neg=neg, steps=dac.steps(pos, neg), vref=corner.vref, sigma_ktc=float(np.sqrt(var)))


def planned_weights(st: Settings) -> tuple[np.ndarray, float]:
    """The planned digital weights and perturbation, in units of the smallest step."""
    s = dac.steps(st.nominal)
    return s.W / s.smallest, s.wp / s.smallest


def true_weights(st: Settings, die: cv.Die) -> np.ndarray:
    """The die's own weights in the LMS's scale: units of the planned smallest step, the pinned weight at its
    planned value."""
    Wn, _ = planned_weights(st)
    W = die.steps.W / dac.steps(st.nominal).smallest
    return W * (Wn[st.pinned] / W[st.pinned])


def comparators(st: Settings, sign: float, noise: np.ndarray | None = None) -> cv.Comparators:
    return cv.Comparators(names=st.comp_names, sigma=st.noise if noise is None else noise,
                          offset=sign * st.offset_pattern, of_step=st.of_step)


@dataclass
class Loop:
    """One run: a die at a corner with noise off or on, its records converted, waiting for the LMS."""
    corner: str
    noise: str
    die: cv.Die
    B: np.ndarray                 # (cal_updates, steps) int8: b+ - b-
    Dp: np.ndarray
    Dm: np.ndarray
    D0: np.ndarray


def prepare_loop(st: Settings, die: cv.Die, comps: cv.Comparators, rng: np.random.Generator, noise: bool,
                 corner: str) -> Loop:
    vref = die.vref
    t = np.arange(st.cal_updates)
    xc = st.amplitude * vref * np.sin(2 * np.pi * st.cal_ratio * t)
    r0 = cv.sample(xc, die, rng, noise)
    Dp, Dm = cv.odc_pair(r0, die, comps, rng, noise)
    B = (Dp - Dm).astype(np.int8)
    x = spectrum.sine(st.n, st.k, st.amplitude * vref)
    r0 = cv.sample(x, die, rng, noise)
    Dp, Dm = cv.odc_pair(r0, die, comps, rng, noise)
    D0 = cv.convert(r0, die, comps, 0, rng, noise)
    return Loop(corner=corner, noise="on" if noise else "off", die=die, B=B, Dp=Dp, Dm=Dm, D0=D0)


def records(st: Settings, loop: Loop, W_cal: np.ndarray) -> dict[str, np.ndarray]:
    """The output record of every mode."""
    Wn, _ = planned_weights(st)
    Wt = true_weights(st, loop.die)
    return {"before": cv.odc_output(loop.Dp, loop.Dm, Wn), "after": cv.odc_output(loop.Dp, loop.Dm, W_cal),
            "frozen_odc_off": cv.digital(loop.D0, W_cal), "true": cv.odc_output(loop.Dp, loop.Dm, Wt)}


def figures(y: np.ndarray, st: Settings) -> dict:
    """FFT figures of a record, with the four-parameter sine fit's SINAD of the same record beside them (the
    independent check of SNDR, IEEE Std 1241), and SFDR and THD from that module's own direct sum over the fit's
    residual (the independent check of those)."""
    f = spectrum.metrics(y, st.k)
    fit = sinefit.four_param(y, st.fin, st.fs)
    f["fit_sinad_db"] = fit["sinad_db"]
    sp = sinefit.spurs(y, st.fin, st.fs)
    f["fit_sfdr_db"], f["fit_thd_db"] = sp["sfdr_db"], sp["thd_db"]
    return f


def run_loops(st: Settings, loops: list[Loop], keep: bool = False) -> list[dict]:
    """The LMS of every loop (one batch), then the figures of every mode."""
    Wn, dn = planned_weights(st)
    B = np.stack([lp.B for lp in loops], axis=1)
    res = lms.run(B, np.tile(Wn, (len(loops), 1)), np.full(len(loops), dn), list(st.schedule), pinned=st.pinned)
    out = []
    for j, lp in enumerate(loops):
        Wt = true_weights(st, lp.die)
        rec = {"corner": lp.corner, "noise": lp.noise, "diverged": bool(res.diverged[j]),
               "weight_error": float(np.abs(res.W[j] - Wt)[:-1].max()),
               "delta": float(res.delta[j]),
               "stability": lms.stability(lp.B, st.schedule[0][0], st.pinned)}
        if res.diverged[j]:
            rec["modes"] = None
        else:
            recs = records(st, lp, res.W[j])
            rec["modes"] = {mode: figures(y, st) for mode, y in recs.items()}
            if keep:
                rec["records"] = recs
        if keep:
            rec["history_n"] = res.history_n
            rec["history_error"] = res.history_W[:, j, :] - Wt
            rec["weights"] = res.W[j]
            rec["true_weights"] = Wt
        out.append(rec)
    return out


def seed_streams(seed: int, case: str, index: int, count: int) -> list[np.random.Generator]:
    ss = np.random.SeedSequence([int(seed), CASE_ID[case], int(index)])
    return [np.random.default_rng(c) for c in ss.spawn(count)]


def run_draw(st: Settings, mismatch: str, index: int, seed: int, keep: bool = False) -> list[dict]:
    """Draw `index` of the mismatch case at every corner, noise off and on."""
    rngs = seed_streams(seed, mismatch, index, 1 + 2 * len(st.corners))
    pos, neg = draw_sides(st, mismatch, rngs[0])
    sign = 1.0 if index % 2 == 0 else -1.0
    loops = []
    for i, corner in enumerate(st.corners):
        die = die_at(pos, neg, corner)
        for j, noise in enumerate((False, True)):
            loops.append(prepare_loop(st, die, comparators(st, sign), rngs[1 + 2 * i + j], noise, corner.name))
    out = run_loops(st, loops, keep=keep)
    for r in out:
        r["draw"] = index
        r["mismatch"] = mismatch
        r["offset_sign"] = sign
    return out
