"""drsar fft: the behavioural offset-double-conversion converter over Monte Carlo mismatch draws, with its FFT
figures, the binding rows' model figures, and the checks that do not share its measurement code.

    drsar fft [--mc N] [--seed S] [-j J] [--extracted]

N draws of the kit's capacitor mismatch (the binding case) and N of the stress case (every capacitor 5 %), each
draw at every sign-off corner with noise off and on (drsar.system.model). The binding ENOB and SFDR rows take the
least "after" figure with noise on over every kit draw and corner; they stay on the unmet list as behavioural,
not extracted. Checks (each a term of the verdict; any failing one makes the exit code 1):
  sine_fit     every record's FFT SNDR against a four-parameter sine fit of the same record (IEEE Std 1241),
               within sinefit.SINAD_TOLERANCE_DB
  lms          no LMS loop diverged, and mu_w lambda_max < 2 on every loop (drsar.system.lms)
  noise        noise-only ENOB against the sum of the noise powers measured apart (drsar.system.noisecheck)
  rows         the binding rows' model figures meet their limits (the derived block limits are meant to keep
               them; a miss here means a limit of [budgets] no longer does)
Writes build/system/fft.json, the plots in build/system/ and the datasheet docs/system.md with its plots.
--extracted (extracted weights of the DAC layout) waits for the DAC layout: it is an error until then.
"""
from __future__ import annotations

import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from ..errors import DrsarError
from ..paths import repo_root, system_dir
from ..tools import git_commit, sha256_file
from . import model, noisecheck, sinefit, sweep
from .stats import distribution, pick  # noqa: F401  (pick: the rows' and the checks' worst)

FIGURES = ("enob", "sndr_db", "sfdr_db", "thd_db")
# for each figure, which end is the worse one (THD in dB: the greater is worse)
WORSE = {"enob": "min", "sndr_db": "min", "sfdr_db": "min", "thd_db": "max"}
ROWS = {"enob": ("enob", "rows.enob"), "sfdr": ("sfdr_db", "rows.sfdr"), "enob_stretch": ("enob", "rows.enob_stretch")}


# --------------------------------------------------------------------------------------------- summaries
def summarise(loops: list[dict]) -> dict:
    """{mismatch: {mode: {noise: {figure: distribution}}}} over draws and corners."""
    out: dict = {}
    for mis in model.MISMATCH:
        for mode in model.MODES:
            for noise in model.NOISE:
                sel = [lp for lp in loops if lp["mismatch"] == mis and lp["noise"] == noise and lp["modes"]]
                if not sel:
                    continue
                for fig in FIGURES:
                    vals = [(lp["modes"][mode][fig], {"draw": lp["draw"], "corner": lp["corner"]}) for lp in sel]
                    out.setdefault(mis, {}).setdefault(mode, {}).setdefault(noise, {})[fig] = \
                        distribution(vals, WORSE[fig])
    return out


def row_figures(spec: dict, loops: list[dict], draws: int) -> dict:
    """The binding (and stretch) rows' model figures: the least 'after', noise-on figure over every kit draw and
    corner. Diverged loops fail the row: a figure that could not be measured is never a pass."""
    rows = {}
    sel = [lp for lp in loops if lp["mismatch"] == "kit" and lp["noise"] == "on"]
    for name, (fig, ref) in ROWS.items():
        row = spec["rows"][ref.split(".")[1]]
        lim, sense = float(row["limit"]), row["sense"]
        missing = [lp for lp in sel if not lp["modes"]]
        vals = [(lp["modes"]["after"][fig], {"draw": lp["draw"], "corner": lp["corner"]}) for lp in sel if lp["modes"]]
        rec = {"ref": ref, "kind": row["kind"], "limit": lim, "sense": sense, "unit": row["unit"], "draws": draws}
        if missing or not vals:
            rec.update(value=None, verdict="fail", reason=f"{len(missing)} LMS loop(s) diverged: not measured")
        else:
            v, at = pick(vals, "min" if sense == "min" else "max")
            ok = v >= lim if sense == "min" else v <= lim
            rec.update(value=v, at=at, verdict="pass" if ok else "fail")
        unit = "bit" if fig == "enob" else "dB"
        val = "not measured" if rec["value"] is None else f"{rec['value']:.2f} {unit} ({rec['at']['corner']}, draw {rec['at']['draw']})"
        rec["text"] = (f"behavioural, not extracted: least over {draws} kit-mismatch draws x {len(set(lp['corner'] for lp in sel))} "
                       f"corners, after calibration, ODC on, noise on: {val}")
        rows[name] = rec
    return rows


# --------------------------------------------------------------------------------------------- checks
FIT_PAIRS = (("sndr_db", "fit_sinad_db"), ("sfdr_db", "fit_sfdr_db"), ("thd_db", "fit_thd_db"))


def sine_fit_check(loops: list[dict]) -> dict:
    """Every record's SNDR, SFDR and THD from the FFT against the sine-fit module's (drsar.system.sinefit): the
    greatest difference of each figure must stay within sinefit.SINAD_TOLERANCE_DB."""
    tol = sinefit.SINAD_TOLERANCE_DB
    worst: dict[str, tuple[float, dict]] = {}
    n = 0
    for lp in loops:
        for mode, f in (lp["modes"] or {}).items():
            n += 1
            for fig, fit in FIT_PAIRS:
                d = abs(f[fig] - f[fit])
                if fig not in worst or d > worst[fig][0]:
                    worst[fig] = (d, {"mismatch": lp["mismatch"], "draw": lp["draw"], "corner": lp["corner"],
                                      "noise": lp["noise"], "mode": mode})
    if not n:
        return {"verdict": "fail", "detail": "no record to compare"}
    past = [fig for fig, (d, _) in worst.items() if not d <= tol]
    return {"verdict": "fail" if past else "pass", "records": n, "tolerance_db": tol,
            "max_diff_db": {fig: d for fig, (d, _) in worst.items()}, "at": {fig: a for fig, (_, a) in worst.items()},
            "detail": f"{n} records: FFT against the sine fit (SNDR: four-parameter fit; SFDR, THD: direct sum over "
                      f"its residual) within " + ", ".join(f"{fig} {d:.4f} dB" for fig, (d, _) in worst.items())
                      + f" (tolerance {tol} dB)" + (f"; past it: {', '.join(past)}" if past else "")}


def lms_check(loops: list[dict]) -> dict:
    div = [lp for lp in loops if lp["diverged"]]
    stab = pick([(lp["stability"], {}) for lp in loops], "max")[0]
    why = []
    if div:
        why.append(f"{len(div)} loop(s) diverged (first: {div[0]['mismatch']} draw {div[0]['draw']} {div[0]['corner']} "
                   f"noise {div[0]['noise']})")
    if not stab < 2:
        why.append(f"mu_w lambda_max = {stab:.3f} is not below 2")
    live = [(lp["weight_error"], {}) for lp in loops if not lp["diverged"]]
    worst_err = pick(live, "max")[0] if live else None
    return {"verdict": "fail" if why else "pass", "loops": len(loops), "diverged": len(div),
            "max_mu_lambda": stab, "max_weight_error_units": worst_err,
            "detail": "; ".join(why) or f"{len(loops)} loops converged; largest mu_w lambda_max {stab:.3f} (< 2)"}


# --------------------------------------------------------------------------------------------- running
def _draw_task(args):
    st, mismatch, index, seed, keep = args
    return model.run_draw(st, mismatch, index, seed, keep=keep)


def run_mc(st: model.Settings, draws: int, seed: int, jobs: int) -> tuple[list[dict], dict]:
    """Every draw of both mismatch cases, spread over `jobs` processes; returns the loops (without their
    records) and the kept loops of draw 0 (records and LMS history, for the plots)."""
    tasks = [(st, mis, i, seed, i == 0) for mis in model.MISMATCH for i in range(draws)]
    loops: list[dict] = []
    kept: dict = {}
    total = len(tasks)
    done = 0

    def take(res: list[dict]) -> None:
        nonlocal done
        done += 1
        for r in res:
            if "records" in r or "history_n" in r:
                kept[(r["mismatch"], r["corner"], r["noise"])] = r
            loops.append({k: v for k, v in r.items() if k not in ("records", "history_n", "history_error",
                                                                  "weights", "true_weights")})
        print(f"drsar fft: draw {done}/{total} done ({res[0]['mismatch']} {res[0]['draw']})", flush=True)

    if jobs <= 1:
        for t in tasks:
            take(_draw_task(t))
    else:
        with ProcessPoolExecutor(max_workers=jobs) as ex:
            futs = [ex.submit(_draw_task, t) for t in tasks]
            for f in as_completed(futs):
                take(f.result())
    loops.sort(key=lambda r: (model.MISMATCH.index(r["mismatch"]), r["draw"], r["corner"], r["noise"]))
    return loops, kept


def command_line(draws: int, seed: int) -> str:
    return f"drsar fft --mc {draws} --seed {seed}"


def main(spec: dict, mc: int | None = None, seed: int | None = None, jobs: int | None = None,
         extracted: bool = False, plots: bool = True, spec_path: Path | None = None) -> int:
    if extracted:
        raise DrsarError("drsar fft --extracted needs the extracted DAC weights, and the DAC layout is not built "
                         "yet (on the unmet list: drsar unmet)")
    st = model.settings(spec)
    m = spec["model"]
    draws = int(m["mc_draws"]) if mc is None else mc
    seed = int(m["mc_seed"]) if seed is None else seed
    if draws < 1:
        raise DrsarError(f"--mc must be at least 1, got {draws}")
    jobs = jobs or os.cpu_count() or 1
    print(f"drsar fft: {draws} draws x 2 mismatch cases x {len(st.corners)} corners x noise off/on, "
          f"{st.cal_updates} LMS updates each, on {jobs} process(es)", flush=True)
    loops, kept = run_mc(st, draws, seed, jobs)
    checks = {"sine_fit": sine_fit_check(loops), "lms": lms_check(loops), "noise": noisecheck.run(st)}
    rows = row_figures(spec, loops, draws)
    binding_miss = [n for n, r in rows.items() if r["kind"] == "binding" and r["verdict"] != "pass"]
    checks["rows"] = {"verdict": "fail" if binding_miss else "pass",
                      "detail": ("binding rows missed by the model: " + ", ".join(binding_miss)) if binding_miss
                      else "the binding rows' model figures meet their limits"}
    report = {"command": command_line(draws, seed), "commit": git_commit(repo_root()),
              "spec_sha256": sha256_file(spec_path or repo_root() / "spec" / "drsar.toml", "spec"), "settings": settings_record(st, draws, seed),
              "rows": rows, "checks": checks, "summary": summarise(loops), "sweep": sweep.run(st), "loops": loops,
              "verdict": "pass" if all(c["verdict"] == "pass" for c in checks.values()) else "fail"}
    out = system_dir() / "fft.json"
    out.write_text(json.dumps(report, indent=1, default=_jsonable) + "\n")
    if plots:
        from . import report as reportmod
        reportmod.write(spec, report, kept, st)
    print_summary(report)
    print("wrote build/system/fft.json")
    return 0 if report["verdict"] == "pass" else 1


def settings_record(st: model.Settings, draws: int, seed: int) -> dict:
    return {"fs": st.fs, "fft_points": st.n, "bin": st.k, "fin": st.fin, "amplitude_dbfs": 20 * np.log10(st.amplitude),
            "calibration_ratio": st.cal_ratio, "lms_updates": st.cal_updates, "lms_schedule": st.schedule,
            "pinned_step": st.pinned + 1, "corners": [c.__dict__ for c in st.corners],
            "comparators": list(st.comp_names), "noise_V": st.noise.tolist(),
            "offsets_V": st.offset_pattern.tolist(), "stress_sigma_rel": st.stress_sigma,
            "kit_mismatch": None if st.mim is None else {"sw_mm_cmim": st.mim.sw_mm_cmim,
                                                         "ca_F_per_um2": st.mim.ca_F_per_um2,
                                                         "mismatch_factor": st.mim.mismatch_factor,
                                                         "files": list(st.mim.files)},
            "draws": draws, "seed": seed}


def _jsonable(o):
    if isinstance(o, np.ndarray):
        return o.tolist()
    if isinstance(o, (np.floating, np.integer)):
        return o.item()
    if isinstance(o, np.bool_):
        return bool(o)
    raise TypeError(f"not JSON: {type(o)}")


def print_summary(report: dict) -> None:
    s = report["summary"]
    print("\nmode             noise  kit ENOB min/p5/median (bit)   kit SFDR min (dB)   stress ENOB min (bit)")
    for mode in model.MODES:
        for noise in model.NOISE:
            k = s.get("kit", {}).get(mode, {}).get(noise)
            t = s.get("stress", {}).get(mode, {}).get(noise)
            if not k:
                continue
            e = k["enob"]
            print(f"{mode:16s} {noise:5s}  {e['min']:6.2f} {e['p5']:6.2f} {e['median']:6.2f}"
                  f"            {k['sfdr_db']['min']:6.1f}              {t['enob']['min'] if t else float('nan'):6.2f}")
    print()
    for name, r in report["rows"].items():
        lim = f"{'>=' if r['sense'] == 'min' else '<='} {r['limit']:g} {r['unit']}"
        print(f"row {name:13s} ({r['kind']:8s}) {r['verdict'].upper():4s} limit {lim:10s} {r['text']}")
    for name, c in report["checks"].items():
        print(f"check {name:9s} {c['verdict'].upper():4s} {c['detail']}")
    print(f"verdict: {report['verdict'].upper()}")
    sys.stdout.flush()
