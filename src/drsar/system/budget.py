"""drsar budget: the block limits the behavioural model derives from the binding rows ([budgets] of the
specification), and a check that the specification's [budgets] still follow from the model.

    drsar budget [--check]

Noise (budgets.comparators.<c>.noise): the power-optimal allocation. A comparator's energy per decision goes as
1/sigma^2 (Nunes Section II-C: the input-referred noise variance is inversely proportional to the power), so the
comparators' energy per conversion is sum_c n_c / sigma_c^2 up to a constant (n_c: the decisions comparator c
makes in one conversion). It is minimised subject to ENOB >= TARGET_ENOB (the ENOB row plus MARGIN_BIT) for the
least of PROXY_DRAWS kit-mismatch draws at the corner where the model's ENOB is least, with the comparators'
residual offsets at the binding offset row (the [model] pattern). The ENOB there is a proxy: the draw's own
weights (ideal calibration) and the mean square of output minus input over a dense sine input (PROXY_SAMPLES);
drsar fft then runs the full loop with the LMS over every corner. At the optimum (Karush-Kuhn-Tucker) the
marginal error power per marginal energy is the same for every comparator,
    a_c sigma_c^4 / n_c = const,   a_c = d(error power) / d(sigma_c^2),
which the derivation reaches by a fixed number of fixed-point steps: a_c by a finite difference (sigma_c x 1.15,
common random numbers), sigma_c moved halfway (geometrically) towards (n_c / a_c)^(1/4) at a common scale, then
the common scale set by bisection so that the proxy ENOB equals the target. The spread of a_c sigma_c^4 / n_c
around its mean is reported. A comparator whose value moves by more than FLAT over the second half of the steps
sits on a flat optimum (its noise reaches the output only past a redundancy margin, a step in its effect): it
gets the least value of that half (the safe end). The limits are the result rounded down to two digits.

Offset differences (budgets.offsets.<boundary>): for each boundary between neighbouring comparators, the largest
difference that keeps the ENOB and SFDR rows (least over OFFSET_DRAWS kit draws and every corner, full model with
the LMS), the other boundaries at the binding row's limit, every comparator at its noise limit. Bisection over
OFFSET_STEPS steps from [OFFSET_LO, OFFSET_HI], rounded down to 0.1 mV.

Power (budgets.power): the DAC's energy per sample from the references at each corner (drsar.system.energy:
V_REF Q_ref + V_CM Q_cm,sourced, both ODC conversions, the perturbation, sampling and reset), each comparator's
energy per decision (comp4's limit of [cells.comp4.limits.energy]; the others from E = E_4 + kappa (1/sigma^2 -
1/sigma_4^2) with kappa the reference's energy-noise product, Nunes Table I), and what is left of the power row
for the bootstrapped switches, the delay and the SAR logic, at the corner that leaves least.

Timing (budgets.timing): the split of the ODC-time row per step that comp4's limits use, checked to fit.
"""
from __future__ import annotations

import json
import math

import numpy as np

from ..errors import DrsarError
from ..paths import system_dir
from . import converter as cv, energy, model
from .stats import pick

MARGIN_BIT = 0.2
PROXY_DRAWS = 8
PROXY_SAMPLES = 2 ** 14
FIXED_POINT_STEPS = 8
BISECT_STEPS = 18
FD = 1.15
FLAT = 0.10
OFFSET_DRAWS = 8
OFFSET_STEPS = 10
OFFSET_LO, OFFSET_HI = 0.0, 8e-3
SFDR_MARGIN_DB = 0.0
ENERGY_SAMPLES = 4096
model.CASE_ID.setdefault("budget", 5)


def target_enob(spec: dict) -> float:
    return float(spec["rows"]["enob"]["limit"]) + MARGIN_BIT


def decisions_per_conversion(st: model.Settings) -> np.ndarray:
    return np.array([int(np.sum(st.of_step == i)) for i in range(len(st.comp_names))])


# --------------------------------------------------------------------------------------------- noise proxy
class Proxy:
    """The least ENOB over PROXY_DRAWS kit draws at one corner, with the draws' own weights, over a dense input;
    every random stream fixed (common random numbers), so it is a deterministic function of the noise."""

    def __init__(self, st: model.Settings, corner: model.Corner, draws: int = PROXY_DRAWS,
                 samples: int = PROXY_SAMPLES, seed: int = 11):
        self.st, self.corner, self.samples, self.seed = st, corner, samples, seed
        self.dies = []
        for i in range(draws):
            rng = model.seed_streams(seed, "budget", i, 1)[0]
            pos, neg = model.draw_sides(st, "kit", rng)
            self.dies.append(model.die_at(pos, neg, corner))
        self.evals = 0

    def error_power(self, sigma: np.ndarray) -> float:
        """The greatest (over draws) mean square error of the ODC output, input-referred (V^2)."""
        self.evals += 1
        worst = 0.0
        for i, die in enumerate(self.dies):
            rng = model.seed_streams(self.seed, "budget", 1000 + i, 1)[0]
            x = self.st.amplitude * die.vref * np.sin(2 * np.pi * rng.random(self.samples))
            comps = model.comparators(self.st, 1.0 if i % 2 == 0 else -1.0, np.asarray(sigma, dtype=float))
            Dp, Dm = cv.odc_pair(cv.sample(x, die, rng, True), die, comps, rng, True)
            e = cv.odc_output(Dp, Dm, die.steps.W) * die.vref / die.steps.G - x
            worst = max(worst, float(np.var(e)))
        return worst

    def enob(self, sigma: np.ndarray) -> float:
        p_sig = (self.st.amplitude * self.corner.vref) ** 2 / 2
        return (10 * math.log10(p_sig / self.error_power(sigma)) - 1.76) / 6.02


def scale_to(proxy: Proxy, sigma: np.ndarray, target: float) -> np.ndarray:
    """sigma times the largest common factor (bisection, BISECT_STEPS, in [1/20, 20]) that keeps the target."""
    lo, hi = 0.05, 20.0
    if proxy.enob(sigma * lo) < target:
        raise DrsarError(f"budget: the ENOB target {target:.2f} bit is out of reach even with 1/20 of the noise")
    for _ in range(BISECT_STEPS):
        mid = math.sqrt(lo * hi)
        if proxy.enob(sigma * mid) >= target:
            lo = mid
        else:
            hi = mid
    return sigma * lo


def sensitivities(proxy: Proxy, sigma: np.ndarray) -> np.ndarray:
    """a_c = d(error power)/d(sigma_c^2) by a forward difference (sigma_c x FD)."""
    p0 = proxy.error_power(sigma)
    a = []
    for c in range(sigma.size):
        s = sigma.copy()
        s[c] *= FD
        a.append(max(proxy.error_power(s) - p0, 1e-30) / (sigma[c] ** 2 * (FD ** 2 - 1)))
    return np.array(a)


def kkt_spread(a: np.ndarray, sigma: np.ndarray, n: np.ndarray) -> np.ndarray:
    """a_c sigma_c^4 / n_c over its mean: all 1 at the optimum."""
    k = a * sigma ** 4 / n
    return k / k.mean()


def worst_corner(st: model.Settings, sigma: np.ndarray) -> model.Corner:
    enobs = [(Proxy(st, c, draws=2).enob(sigma), {"corner": i}) for i, c in enumerate(st.corners)]
    return st.corners[pick(enobs, "min")[1]["corner"]]


def allocate(spec: dict, start: np.ndarray | None = None, steps: int = FIXED_POINT_STEPS) -> dict:
    st = model.settings(spec, noise=np.ones(len(spec["comparators"])))
    n = decisions_per_conversion(st)
    sigma = np.array([5e-4, 5e-4, 1e-3, 2e-3]) if start is None else np.asarray(start, dtype=float)
    corner = worst_corner(st, sigma)
    proxy = Proxy(st, corner)
    target = target_enob(spec)
    sigma = scale_to(proxy, sigma, target)
    trace = []
    for it in range(steps):
        a = sensitivities(proxy, sigma)
        ideal = (n / a) ** 0.25
        ideal *= sigma[0] / ideal[0]
        sigma = sigma * np.sqrt(np.clip(ideal / sigma, 0.5, 2.0))
        sigma = scale_to(proxy, sigma, target)
        trace.append({"step": it + 1, "sigma_V": sigma.tolist(), "energy_rel": float((n / sigma ** 2).sum())})
    half = np.array([s["sigma_V"] for s in trace[len(trace) // 2:]])
    flat = (half.max(axis=0) / half.min(axis=0) - 1) > FLAT
    sigma = np.where(flat, half.min(axis=0), sigma)
    a = sensitivities(proxy, sigma)
    return {"corner": corner.name, "target_enob": target, "sigma_V": sigma.tolist(), "flat": flat.tolist(),
            "limits_V": [round_down(s) for s in sigma], "decisions": n.tolist(),
            "kkt_spread": kkt_spread(a, sigma, n).tolist(), "proxy_enob": proxy.enob(sigma),
            "trace": trace, "evaluations": proxy.evals, "draws": len(proxy.dies), "samples": proxy.samples}


def round_down(x: float, digits: int = 2) -> float:
    """x rounded down to `digits` significant digits (a max limit rounded the safe way)."""
    if x <= 0:
        raise DrsarError(f"budget: cannot round {x}")
    e = math.floor(math.log10(x)) - digits + 1
    return math.floor(x / 10 ** e) * 10 ** e


# --------------------------------------------------------------------------------------------- offsets
def rows_hold(spec: dict, st: model.Settings, offsets: np.ndarray, draws: int = OFFSET_DRAWS, seed: int = 11) -> dict:
    """The least ENOB and SFDR ('after', noise on) over draws and corners with the given residual offsets."""
    enob, sfdr = [], []
    for i in range(draws):
        rngs = model.seed_streams(seed, "budget", 2000 + i, 1 + len(st.corners))
        pos, neg = model.draw_sides(st, "kit", rngs[0])
        sign = 1.0 if i % 2 == 0 else -1.0
        comps = cv.Comparators(names=st.comp_names, sigma=st.noise, offset=sign * offsets, of_step=st.of_step)
        loops = [model.prepare_loop(st, model.die_at(pos, neg, c), comps, rngs[1 + j], True, c.name)
                 for j, c in enumerate(st.corners)]
        for r in model.run_loops(st, loops):
            if r["modes"] is None:
                return {"enob": float("-inf"), "sfdr_db": float("-inf"), "ok": False}
            enob.append(r["modes"]["after"]["enob"])
            sfdr.append(r["modes"]["after"]["sfdr_db"])
    e, s = pick([(v, {}) for v in enob], "min")[0], pick([(v, {}) for v in sfdr], "min")[0]
    ok = e >= float(spec["rows"]["enob"]["limit"]) and s >= float(spec["rows"]["sfdr"]["limit"]) + SFDR_MARGIN_DB
    return {"enob": e, "sfdr_db": s, "ok": ok}


def boundaries(spec: dict) -> list[tuple[str, str]]:
    order = []
    from . import dac
    for s in dac.step_map(spec, int(spec["dac"]["steps"])):
        if s["comparator"] not in order:
            order.append(s["comparator"])
    return list(zip(order, order[1:]))


def offset_limits(spec: dict, st: model.Settings, steps: int = OFFSET_STEPS, draws: int = OFFSET_DRAWS) -> dict:
    bnd = boundaries(spec)
    binding = float(spec["rows"]["offset_diff"]["limit"])
    out = {}
    for b, (hi_c, lo_c) in enumerate(bnd):
        diffs = [binding] * len(bnd)

        def ok(d: float) -> dict:
            diffs[b] = d
            return rows_hold(spec, st, model.offset_pattern(spec, list(st.comp_names), diffs), draws)

        lo, hi = OFFSET_LO, OFFSET_HI
        at_hi = ok(hi)
        if at_hi["ok"]:
            out[f"{hi_c}_{lo_c}"] = {"largest_V": hi, "bracket_end": True, "at_largest": at_hi}
            continue
        for _ in range(steps):
            mid = (lo + hi) / 2
            if ok(mid)["ok"]:
                lo = mid
            else:
                hi = mid
        lim = math.floor(lo * 1e4) / 1e4
        out[f"{hi_c}_{lo_c}"] = {"largest_V": lo, "limit_V": lim, "just_past_V": hi, "bracket_end": False,
                                 "at_limit": ok(lim), "binding_row_V": binding, "enough": lim >= binding}
    return out


# --------------------------------------------------------------------------------------------- power, timing
def dac_energy(st: model.Settings) -> dict:
    """The DAC's energy per sample at every corner (mean over the test sine, nominal die, noise off)."""
    out = {}
    for c in st.corners:
        die = model.die_at(st.nominal, st.nominal, c)
        rng = np.random.default_rng(0)
        x = st.amplitude * c.vref * np.sin(2 * np.pi * rng.random(ENERGY_SAMPLES))
        comps = cv.Comparators(st.comp_names, np.zeros(len(st.comp_names)), np.zeros(len(st.comp_names)), st.of_step)
        Dp, Dm = cv.odc_pair(cv.sample(x, die, rng, False), die, comps, rng, False)
        r = energy.summary(energy.per_sample(die.pos, die.neg, x, Dp, Dm, c.vref))
        out[c.name] = {"e_ref_J": r["e_ref"]["mean"], "e_cm_sourced_J": c.vref / 2 * r["q_cm_sourced"]["mean"],
                       "e_refs_J": r["e_refs"]["mean"], "e_cm_from_supply_J": c.vref * r["q_cm_sourced"]["mean"]}
    return out


def reference_kappa(spec: dict) -> float:
    """The reference's energy x noise^2 (J V^2), mean over its noise-sized comparators 1-3 (Nunes Table I)."""
    vals = [c["reference"]["energy_J"] * c["reference"]["noise_V"] ** 2 for n, c in spec["comparators"].items()
            if n != "comp4"]
    return float(np.mean(vals))


def power_split(spec: dict, st: model.Settings, noise: np.ndarray) -> dict:
    fs = float(spec["model"]["fs"])
    row = float(spec["rows"]["power"]["limit"])
    n = decisions_per_conversion(st) * 2          # two conversions a sample with ODC
    e4 = float(spec["cells"]["comp4"]["limits"]["energy"]["limit"])
    i4 = list(st.comp_names).index("comp4")
    kappa = reference_kappa(spec)
    e_comp = [e4 if i == i4 else e4 + kappa * (1 / noise[i] ** 2 - 1 / noise[i4] ** 2) for i in range(noise.size)]
    dac_e = dac_energy(st)
    per = {}
    for c, d in dac_e.items():
        p_dac = d["e_refs_J"] * fs
        p_comp = float(np.dot(n, e_comp)) * fs
        per[c] = {"dac_W": p_dac, "comparators_W": p_comp, "left_W": row - p_dac - p_comp,
                  "dac_cm_from_supply_extra_W": (d["e_cm_from_supply_J"] - d["e_cm_sourced_J"]) * fs}
    least = pick([(r["left_W"], {"corner": c}) for c, r in per.items()], "min")[1]["corner"]
    return {"fs": fs, "row_W": row, "decisions_per_sample": n.tolist(), "kappa_JV2": kappa,
            "comparator_energy_J": dict(zip(st.comp_names, e_comp)), "dac": dac_e, "corners": per,
            "least_left_corner": least, "least_left_W": per[least]["left_W"]}


def timing_split(spec: dict) -> dict:
    t = spec.get("budgets", {}).get("timing")
    if not isinstance(t, dict):
        raise DrsarError("spec: there is no [budgets.timing]")
    row = float(spec["rows"]["odc_time"]["limit"])
    steps = int(spec["dac"]["steps"])
    step = sum(float(t[k]["limit"]) for k in ("decision", "reset", "delay", "logic"))
    total = float(t["sampling"]["limit"]) + 2 * steps * step + 2 * float(t["odc_turnaround"]["limit"])
    c4 = spec["cells"]["comp4"]["limits"]
    same = (abs(c4["t_decision"]["limit"] - t["decision"]["limit"]) < 1e-15
            and abs(c4["t_reset"]["limit"] - t["reset"]["limit"]) < 1e-15)
    return {"row_s": row, "step_s": step, "total_s": total, "fits": total <= row, "comp4_uses_it": same,
            "slack_s": row - total}


# --------------------------------------------------------------------------------------------- main
NOISE_BAND = (0.85, 1.0 + 1e-9)     # spec limit / freshly derived value: rounded down, never looser
ENERGY_STEP = 10e-15


def round_up(x: float, step: float) -> float:
    return math.ceil(x / step - 1e-9) * step


def derive(spec: dict, offsets: bool = True) -> dict:
    alloc = allocate(spec)
    st = model.settings(spec, noise=np.array(alloc["limits_V"]))
    out = {"noise": alloc, "power": power_split(spec, st, np.array(alloc["limits_V"])), "timing": timing_split(spec)}
    if offsets:
        out["offsets"] = offset_limits(spec, st)
    return out


def _band(name: str, spec_v: float, model_v: float, lo: float, hi: float) -> str | None:
    if not (lo * model_v <= spec_v <= hi * model_v):
        return (f"{name}: the specification's {spec_v:.4g} is not within [{lo:g}, {hi:g}] x the model's "
                f"{model_v:.4g}")
    return None


def compare(spec: dict, derived: dict) -> list[str]:
    """Where the specification's [budgets] no longer follow from the model (empty: they do)."""
    b = spec.get("budgets", {})
    probs: list[str | None] = []
    names = list(spec["comparators"])
    for name, sig in zip(names, derived["noise"]["sigma_V"]):
        probs.append(_band(f"budgets.comparators.{name}.noise", b["comparators"][name]["noise"]["limit"], sig,
                           *NOISE_BAND))
    pw = derived["power"]
    for name, e in pw["comparator_energy_J"].items():
        if name == "comp4":
            continue
        want = round_up(e, ENERGY_STEP)
        have = b["comparators"][name]["energy"]["limit"]
        if abs(have - want) > 1e-18:
            probs.append(f"budgets.comparators.{name}.energy: the specification's {have:.4g} J is not the model's "
                         f"{e:.4g} J rounded up to 10 fJ ({want:.4g} J)")
    dac_lim = b["power"]["dac"]["limit"]
    worst_dac = pick([(d["e_refs_J"], {}) for d in pw["dac"].values()], "max")[0]
    probs.append(_band("budgets.power.dac", dac_lim, worst_dac, 1.0, 1.15))   # room for extracted parasitics
    e_lim = [b["comparators"][n]["energy"]["limit"] if n != "comp4" else spec["cells"]["comp4"]["limits"]["energy"]["limit"]
             for n in names]
    rest = pw["row_W"] - pw["fs"] * dac_lim - pw["fs"] * float(np.dot(pw["decisions_per_sample"], e_lim))
    if abs(rest - b["power"]["rest"]["limit"]) > 1e-9:
        probs.append(f"budgets.power.rest: the specification's {b['power']['rest']['limit']:.4g} W is not the row "
                     f"less the DAC's and the comparators' limits ({rest:.4g} W)")
    tm = derived["timing"]
    if not tm["fits"]:
        probs.append(f"budgets.timing: sampling and 2 x 14 steps take {tm['total_s']:.4g} s, over the row")
    if not tm["comp4_uses_it"]:
        probs.append("budgets.timing: comp4's t_decision and t_reset are not the split's decision and reset")
    for key, r in derived.get("offsets", {}).items():
        have = b["offsets"][key]["limit"]
        if r.get("bracket_end"):
            probs.append(f"budgets.offsets.{key}: the search found no limit below {OFFSET_HI} V")
            continue
        probs.append(_band(f"budgets.offsets.{key}", have, r["largest_V"], 0.9, 1.0 + 1e-9))
    return [p for p in probs if p]


def print_summary(derived: dict) -> None:
    n = derived["noise"]
    print(f"noise allocation at {n['corner']} (target {n['target_enob']:.2f} bit, {n['draws']} draws, "
          f"{n['evaluations']} proxy runs): " + ", ".join(f"{s * 1e3:.3f} mV" for s in n["sigma_V"])
          + "; limits " + ", ".join(f"{s * 1e3:.3g} mV" for s in n["limits_V"])
          + "; KKT spread " + ", ".join(f"{k:.2f}" for k in n["kkt_spread"])
          + (f"; flat: {[i + 1 for i, f in enumerate(n['flat']) if f]}" if any(n["flat"]) else ""))
    pw = derived["power"]
    for c, r in pw["corners"].items():
        print(f"power at {c}: DAC {r['dac_W'] * 1e6:.1f} uW, comparators {r['comparators_W'] * 1e6:.1f} uW, left "
              f"{r['left_W'] * 1e6:.1f} uW (V_CM from the supply would cost {r['dac_cm_from_supply_extra_W'] * 1e6:.1f} uW more)")
    print("comparator energy per decision: " + ", ".join(f"{k} {v * 1e15:.1f} fJ" for k, v in pw["comparator_energy_J"].items()))
    tm = derived["timing"]
    print(f"timing: {tm['total_s'] * 1e9:.1f} ns of the row's {tm['row_s'] * 1e9:.0f} ns")
    for key, r in derived.get("offsets", {}).items():
        print(f"offset difference {key}: largest {r['largest_V'] * 1e3:.3f} mV keeping ENOB and SFDR")


def main(spec: dict, offsets: bool = True) -> int:
    derived = derive(spec, offsets=offsets)
    p = system_dir() / "budget.json"
    p.write_text(json.dumps(derived, indent=1, default=float) + "\n")
    print_summary(derived)
    probs = compare(spec, derived)
    for pr in probs:
        print(f"drsar budget: FAIL: {pr}")
    print("wrote build/system/budget.json; " + ("the specification's [budgets] follow from the model" if not probs
                                                else f"{len(probs)} budget(s) do not follow from the model"))
    return 1 if probs else 0
