"""The plots and the datasheet of drsar fft: build/system/*.png, docs/system.md and its plots in docs/system/.

`write(spec, report, kept, st)` is called by drsar.system.fft after it has written build/system/fft.json; `report`
is that file's content, `kept` holds draw 0's loops with their records and LMS history, keyed by
(mismatch, corner, noise), and `st` is the model's Settings. Plots (matplotlib, Agg, PNG, 640 x 360 pixels):

    spectrum_kit, spectrum_stress   output spectrum in dBFS before and after calibration (draw 0, noise on)
    lms_kit, lms_stress             |LMS weight - the draw's true weight| against the update count (draw 0)
    enob_vs_noise                   least ENOB against one comparator's noise, the others at their limits
                                    (report["sweep"]; not made when the report has no sweep)
    enob_hist                       the kit "after" noise-on ENOB of every loop, stacked by corner

A plot whose data is not in the report is not made; the datasheet says which and why, and a copy left from an
earlier run is removed so that no stale plot stays behind. The same data gives the same bytes: each PNG is the
rendered figure reduced to 256 colours (Pillow, no dithering) with no text chunk (no software name, no time), drawn
in matplotlib's default style whatever the local matplotlibrc says.

Nothing here is a sign-off of the extracted converter: every figure comes from the behavioural model.
"""
from __future__ import annotations

import json
import math
import shutil
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.colors import BoundaryNorm  # noqa: E402
from matplotlib.ticker import FuncFormatter, LogLocator, MaxNLocator, NullFormatter  # noqa: E402
from matplotlib.cm import ScalarMappable  # noqa: E402

import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402  (matplotlib's own dependency)

from ..paths import repo_root, system_dir  # noqa: E402
from . import model, spectrum  # noqa: E402

FIGSIZE = (6.4, 3.6)
DPI = 100
STYLE = ["default", {"font.size": 8, "axes.titlesize": 8.5, "axes.labelsize": 8, "legend.fontsize": 7,
                     "xtick.labelsize": 7.5, "ytick.labelsize": 7.5, "axes.grid": True, "grid.alpha": 0.3,
                     "grid.linewidth": 0.5, "lines.linewidth": 1.0}]
BASIS = "behavioural, not extracted"
LIMIT_COLOR = "tab:red"
# data colours: tab10 without its red, which marks the limits
COLORS = ("tab:blue", "tab:orange", "tab:green", "tab:purple", "tab:brown", "tab:pink", "tab:gray", "tab:olive",
          "tab:cyan")
# draw 0's spectrum plot of each mismatch case: (wanted corner, noise)
SPECTRUM_AT = {"kit": ("ss", "on"), "stress": ("tt", "on")}
LMS_CORNER = "tt"
PLOT_NAMES = ("spectrum_kit", "spectrum_stress", "lms_kit", "lms_stress", "enob_vs_noise", "enob_hist")
PLAN_FILE = "plan.json"
# plan.json as drsar plan writes it: (label, dotted path, unit shown)
PLAN_SCALARS = (("full scale, differential peak-to-peak, input-referred", "full_scale.fs_V", "V"),
                ("12-bit LSB, input-referred", "full_scale.lsb_V", "V"),
                ("smallest step at the comparator", "full_scale.smallest_mV", "mV"),
                ("input gain G", "full_scale.G", ""),
                ("perturbation (C_P), smallest steps", "perturbation.units", ""),
                ("perturbation, 12-bit LSB of one conversion", "perturbation.lsb12", ""),
                ("kT/C at the nominal corner, input-referred", "ktc.0.uV_in", "uV"),
                ("ENOB ceiling of kT/C alone (nominal corner)", "ktc.0.enob_ceiling", "bit"),
                ("least redundancy margin, smallest steps", "least_margin.margin_units", ""),
                ("verdict (redundancy gaps)", "verdict", ""))
PLAN_STEPS = ("steps",)
STEP_COLUMNS = (("step", ("step",)), ("bit", ("bit",)), ("comparator", ("comparator",)),
                ("capacitor", ("capacitor",)), ("weight (steps)", ("w_units",)), ("weight (LSB)", ("w_lsb12",)),
                ("margin (steps)", ("margin_units",)), ("margin (mV)", ("margin_mV",)))
UNITS = {"V": "V", "uV": "uV", "mV": "mV", "units": "units", "bit": "bit", "dB": "dB", "fF": "fF"}
NOT_GIVEN = "not given"


class Skipped(Exception):
    """A plot whose data is not there: the message says what is missing."""


# --------------------------------------------------------------------------------------------- numbers
def _is_num(v) -> bool:
    return isinstance(v, (int, float, np.integer, np.floating)) and not isinstance(v, bool) and math.isfinite(v)


def fmt(v, unit: str = "") -> str:
    """A number for the datasheet: ENOB 2 decimals, dB 1 decimal, small voltages in uV (1 decimal) or mV."""
    if v is None:
        return NOT_GIVEN
    if not _is_num(v):
        return str(v)
    v = float(v)
    if unit == "bit":
        return f"{v:.2f} bit"
    if unit == "dB":
        return f"{v:.1f} dB"
    if unit == "V":
        if abs(v) >= 0.1 or v == 0:
            return f"{v:.4g} V"
        if abs(v) >= 1e-2:
            return f"{v * 1e3:.2f} mV"
        return f"{v * 1e6:.1f} uV"
    if unit == "uV":
        return f"{v:.1f} uV"
    return f"{v:.4g} {unit}".rstrip()


def _sense(sense: str | None) -> str:
    return {"min": ">=", "max": "<="}.get(sense or "", "?")


def _cell(x) -> str:
    """Text for one markdown table cell."""
    return " ".join(str(x).split()).replace("|", "\\|")


def _row(*cells) -> str:
    return "| " + " | ".join(_cell(c) for c in cells) + " |"


def _table(head: tuple[str, ...], rows: list[tuple]) -> list[str]:
    return [_row(*head), "|" + "---|" * len(head)] + [_row(*r) for r in rows]


# --------------------------------------------------------------------------------------------- plotting
def _save(fig, path: Path) -> Path:
    """The figure as a 256-colour PNG: a third of the bytes of matplotlib's RGBA file for these line plots, no
    text chunk (no software name or time), the same bytes for the same figure."""
    fig.canvas.draw()
    rgb = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    plt.close(fig)
    rgb.quantize(colors=256, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE).save(
        path, format="PNG", optimize=True)
    return path


def _mismatch_text(mismatch: str, st: model.Settings) -> str:
    if mismatch == "stress":
        return f"stress mismatch ({st.stress_sigma * 100:g} % every C)"
    return f"{mismatch} mismatch"


def _corner_for(kept: dict, mismatch: str, noise: str, want: str, st: model.Settings) -> str:
    """The wanted corner when draw 0 kept a loop there, else the first of st.corners that has one."""
    names = [c.name for c in st.corners]
    order = ([want] if want in names else []) + names
    for c in order:
        if (mismatch, c, noise) in kept:
            return c
    raise Skipped(f"no draw-0 loop of the {mismatch} case with noise {noise} was kept")


def _limit(report: dict, row: str) -> float | None:
    r = report.get("rows", {}).get(row) or {}
    return float(r["limit"]) if _is_num(r.get("limit")) else None


def spectrum_dbfs(y: np.ndarray, st: model.Settings) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies (MHz) and power (dBFS) of bins 1..N/2; the signal bin reads the test amplitude in dBFS."""
    P = spectrum.bin_powers(y)
    if not P[st.k] > 0:
        raise Skipped("the record has no power in the signal bin")
    floor = P[st.k] * 1e-20
    db = 10 * np.log10(np.maximum(P[1:], floor) / P[st.k]) + 20 * np.log10(st.amplitude)
    f = np.arange(1, P.size) * st.fs / st.n / 1e6
    return f, db


def plot_spectrum(path: Path, mismatch: str, report: dict, kept: dict, st: model.Settings) -> tuple[Path, str]:
    want, noise = SPECTRUM_AT[mismatch]
    corner = _corner_for(kept, mismatch, noise, want, st)
    recs = kept[(mismatch, corner, noise)].get("records")
    if not recs or "before" not in recs or "after" not in recs:
        raise Skipped(f"draw 0 of the {mismatch} case at {corner}, noise {noise}, has no record (its LMS diverged)")
    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    lows = []
    for mode, color, lw in (("before", "tab:orange", 0.9), ("after", "tab:blue", 1.0)):
        f, db = spectrum_dbfs(recs[mode], st)
        m = spectrum.metrics(np.asarray(recs[mode]), st.k)
        lows.append(db.min())
        ax.plot(f, db, color=color, lw=lw, label=f"{mode} calibration: ENOB {m['enob']:.2f} bit, "
                                                 f"SFDR {m['sfdr_db']:.1f} dB")
    sig = 20 * np.log10(st.amplitude)
    sfdr = _limit(report, "sfdr")
    if sfdr is not None:
        ax.axhline(sig - sfdr, color=LIMIT_COLOR, ls="--", lw=0.9,
                   label=f"SFDR row limit: {sfdr:g} dB below the signal ({sig - sfdr:.1f} dBFS)")
    ax.set_xlim(0, st.fs / 2 / 1e6)
    ax.set_ylim(max(min(lows) - 5, -200), 5)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("power per FFT bin (dBFS)")
    ax.set_title(f"Output spectrum, {_mismatch_text(mismatch, st)}, draw 0, {corner}, noise {noise}\n"
                 f"{st.n}-point FFT, fin {st.fin / 1e6:.3f} MHz at {sig:.0f} dBFS, fs {st.fs / 1e6:g} MS/s, ODC on")
    ax.legend(loc="upper right", framealpha=0.95)
    fig.tight_layout()
    cap = (f"Output spectrum of draw 0 of the {_mismatch_text(mismatch, st)} case at {corner}, noise on, "
           f"ODC on, with the planned weights (before) and the LMS weights (after); {st.n}-point coherent FFT, "
           f"no window, 0 dBFS = a full-scale sine.")
    return _save(fig, path), cap


def _lms_panel(ax, loop: dict, pinned: int, cmap, norm, bounds: list[int]) -> np.ndarray:
    """One loop's |weight error| history, one line a decision; returns the positive values drawn."""
    n = np.asarray(loop.get("history_n"), dtype=float)
    err = np.abs(np.asarray(loop.get("history_error"), dtype=float))
    if err.ndim != 2 or n.ndim != 1 or err.shape[0] != n.size or n.size < 2:
        raise Skipped("the kept loop's LMS history is missing or its shapes disagree")
    drawn = []
    for i in range(err.shape[1]):
        if i == pinned or not np.any(err[:, i] > 0):
            continue
        e = np.where(err[:, i] > 0, err[:, i], np.nan)
        ax.plot(n, e, color=cmap(norm(i + 1)), lw=0.8)
        drawn.append(err[:, i][err[:, i] > 0])
    for b in bounds:
        ax.axvline(b, color="0.4", ls=":", lw=0.8)
    ax.set_yscale("log")
    ax.set_xlim(0, n[-1])
    ax.set_xlabel("LMS updates")
    return np.concatenate(drawn) if drawn else np.array([])


def _lms_bottom(values: np.ndarray) -> float:
    """The lower y limit: 1e-3 of a step (the zero crossings of a signed error dip far below it and only
    clutter the plot), lower when the typical error is itself below that."""
    if values.size == 0:
        return 1e-3
    return float(min(1e-3, 10 ** np.floor(np.log10(np.median(values))) / 10))


def _lms_loops(kept: dict, mismatch: str, st: model.Settings) -> tuple[str, list[str], int]:
    """The corner (LMS_CORNER, else the first kept), the noise cases kept there and the number of weights."""
    corner, noises = None, []
    for noise in model.NOISE:
        try:
            c = _corner_for(kept, mismatch, noise, LMS_CORNER, st)
        except Skipped:
            continue
        if corner in (None, c):
            corner = c
            noises.append(noise)
    if not noises:
        raise Skipped(f"no draw-0 loop of the {mismatch} case was kept")
    shape = np.shape(kept[(mismatch, corner, noises[0])].get("history_error"))
    if len(shape) != 2 or shape[1] < 1:
        raise Skipped(f"draw 0 of the {mismatch} case at {corner} has no LMS history")
    return corner, noises, shape[1]


def plot_lms(path: Path, mismatch: str, report: dict, kept: dict, st: model.Settings) -> tuple[Path, str]:
    corner, noises, nsteps = _lms_loops(kept, mismatch, st)
    fig, axes = plt.subplots(1, len(noises), figsize=FIGSIZE, dpi=DPI, sharey=True, squeeze=False)
    cmap = plt.get_cmap("viridis", nsteps)
    norm = BoundaryNorm(np.arange(0.5, nsteps + 1.5), cmap.N)
    bounds = list(np.cumsum([c for *_, c in st.schedule])[:-1])
    drawn = []
    for ax, noise in zip(axes[0], noises):
        drawn.append(_lms_panel(ax, kept[(mismatch, corner, noise)], st.pinned, cmap, norm, bounds))
        ax.set_title(f"noise {noise}")
    axes[0][0].set_ylim(bottom=_lms_bottom(np.concatenate(drawn)))
    axes[0][0].set_ylabel("|w - w_true| (units of the smallest step)")
    cb = fig.colorbar(ScalarMappable(norm=norm, cmap=cmap), ax=axes[0].tolist(), ticks=range(1, nsteps + 1),
                      fraction=0.04, pad=0.02)
    cb.set_label(f"decision (step {st.pinned + 1} pinned, not drawn)")
    cb.ax.tick_params(labelsize=6.5)
    where = f"{_mismatch_text(mismatch, st)}, draw 0, {corner}, noise {' and '.join(noises)}"
    fig.suptitle(f"LMS weight error, {where}", fontsize=8.5)
    cap = (f"|LMS weight - the draw's own weight| of every decision against the LMS update count: {where}; "
           f"dotted lines: the step-size changes of the schedule {_schedule_text(st)}.")
    return _save(fig, path), cap


def _schedule_text(st: model.Settings) -> str:
    return ", ".join(f"mu_w {mu:.10g} x {c}" for mu, _, c in st.schedule)


def _sweep_series(sweep: dict) -> dict[str, tuple[np.ndarray, np.ndarray, float]]:
    comps = sweep.get("comparators")
    if not isinstance(comps, dict) or not comps:
        raise Skipped("the report's sweep has no comparators")
    out = {}
    for name, c in comps.items():
        try:
            x = np.asarray(c["sigma_V"], dtype=float)
            y = np.asarray(c["enob_min"], dtype=float)
            lim = float(c["limit_V"])
        except (KeyError, TypeError, ValueError):
            raise Skipped(f"sweep.comparators.{name} lacks sigma_V, enob_min or limit_V") from None
        if x.ndim != 1 or x.shape != y.shape or x.size == 0 or not np.all(x > 0):
            raise Skipped(f"sweep.comparators.{name}: sigma_V and enob_min are not equal-length, positive lists")
        out[name] = (x, y, lim)
    return out


def plot_enob_vs_noise(path: Path, report: dict, st: model.Settings) -> tuple[Path, str]:
    sweep = report.get("sweep")
    if not isinstance(sweep, dict):
        raise Skipped("the report has no noise sweep (report[\"sweep\"] is absent)")
    series = _sweep_series(sweep)
    draws = sweep.get("draws")
    nd = len(draws) if isinstance(draws, list) else NOT_GIVEN
    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    for i, (name, (x, y, lim)) in enumerate(series.items()):
        color = COLORS[i % len(COLORS)]
        ax.plot(x * 1e6, y, "o-", color=color, ms=3, label=f"{name} (limit {lim * 1e6:.1f} uV)")
        ax.axvline(lim * 1e6, color=color, ls="--", lw=0.8)
    lim = _limit(report, "enob")
    if lim is not None:
        ax.axhline(lim, color=LIMIT_COLOR, ls="--", lw=1.0, label=f"ENOB row limit {lim:g} bit")
    ax.set_xscale("log")
    ax.xaxis.set_major_locator(LogLocator(base=10, subs=(1.0, 2.0, 5.0)))
    ax.xaxis.set_major_formatter(FuncFormatter(lambda v, _: f"{v:g}"))
    ax.xaxis.set_minor_formatter(NullFormatter())
    ax.set_xlabel("swept comparator's input-referred noise (uV rms)")
    ax.set_ylabel("least ENOB after calibration (bit)")
    ax.set_title(f"Least ENOB over {nd} draw(s), {sweep.get('mismatch', NOT_GIVEN)} mismatch, "
                 f"{sweep.get('corner', NOT_GIVEN)}, noise on\n"
                 f"one comparator's noise swept, the others at their limits (dashed verticals)")
    ax.legend(loc="lower left", framealpha=0.9)
    fig.tight_layout()
    cap = (f"Least ENOB after calibration over {nd} draw(s) of the {sweep.get('mismatch', NOT_GIVEN)} case at "
           f"{sweep.get('corner', NOT_GIVEN)}, noise on, against each comparator's noise, the others held at their "
           f"limits; dashed verticals: each comparator's noise limit.")
    return _save(fig, path), cap


def hist_values(loops: list, corners: list[str]) -> tuple[dict[str, list[float]], int]:
    """The kit 'after' noise-on ENOB of every loop, by corner, and the count of loops without figures."""
    by = {c: [] for c in corners}
    missing = 0
    for lp in loops:
        if lp.get("mismatch") != "kit" or lp.get("noise") != "on":
            continue
        modes = lp.get("modes")
        if not modes:
            missing += 1
            continue
        by.setdefault(lp.get("corner"), []).append(float(modes["after"]["enob"]))
    return by, missing


def plot_enob_hist(path: Path, report: dict, st: model.Settings) -> tuple[Path, str]:
    by, missing = hist_values(report.get("loops") or [], [c.name for c in st.corners])
    by = {c: v for c, v in by.items() if v}
    vals = np.concatenate([np.asarray(v) for v in by.values()]) if by else np.array([])
    if vals.size == 0:
        raise Skipped("the report has no measured kit loop with noise on")
    lim = _limit(report, "enob")
    edges = np.histogram_bin_edges(vals, bins="auto")
    if edges.size > 41:
        edges = np.linspace(edges[0], edges[-1], 41)
    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    ax.hist(list(by.values()), bins=edges, stacked=True, label=[f"{c} ({len(v)})" for c, v in by.items()],
            color=[COLORS[i % len(COLORS)] for i in range(len(by))], edgecolor="white", linewidth=0.4)
    lo, hi = edges[0], edges[-1]
    if lim is not None:
        ax.axvline(lim, color=LIMIT_COLOR, ls="--", lw=1.2, label=f"ENOB row limit {lim:g} bit")
        lo, hi = min(lo, lim), max(hi, lim)
    pad = 0.05 * (hi - lo) or 0.1
    ax.set_xlim(lo - pad, hi + pad)
    ax.set_xlabel("ENOB after calibration (bit)")
    ax.set_ylabel("loops (draw x corner)")
    ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    draws = report.get("settings", {}).get("draws", NOT_GIVEN)
    miss = f", {missing} diverged loop(s) not drawn" if missing else ""
    ax.set_title(f"ENOB after calibration, kit mismatch, noise on, ODC on\n{vals.size} loops "
                 f"({draws} draws x {len(by)} corners){miss}")
    ax.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), title="corner (loops)", title_fontsize=7)
    fig.tight_layout()
    cap = (f"ENOB after calibration of every kit-mismatch draw ({draws}) at every corner, noise on, ODC on, "
           f"stacked by corner{miss}.")
    return _save(fig, path), cap


def make_plots(out: Path, report: dict, kept: dict, st: model.Settings) -> tuple[dict, dict]:
    """Every plot into `out`: ({name: (path, caption)}, {name: why it was not made})."""
    makers = {
        "spectrum_kit": lambda p: plot_spectrum(p, "kit", report, kept, st),
        "spectrum_stress": lambda p: plot_spectrum(p, "stress", report, kept, st),
        "lms_kit": lambda p: plot_lms(p, "kit", report, kept, st),
        "lms_stress": lambda p: plot_lms(p, "stress", report, kept, st),
        "enob_vs_noise": lambda p: plot_enob_vs_noise(p, report, st),
        "enob_hist": lambda p: plot_enob_hist(p, report, st),
    }
    shown, missing = {}, {}
    for name in PLOT_NAMES:
        path = out / f"{name}.png"
        try:
            with plt.style.context(STYLE):
                shown[name] = makers[name](path)
        except Skipped as why:
            plt.close("all")
            path.unlink(missing_ok=True)
            missing[name] = str(why)
    return shown, missing


# --------------------------------------------------------------------------------------------- plan.json
def read_plan(path: Path) -> tuple[dict | None, str | None]:
    """(the plan, None) or (None, why it is not shown)."""
    if not path.is_file():
        return None, "not run: build/system/plan.json is absent (run drsar plan)"
    try:
        plan = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        return None, f"not shown: build/system/plan.json could not be read ({type(exc).__name__}: {exc})"
    if not isinstance(plan, dict):
        return None, "not shown: build/system/plan.json does not hold a JSON object"
    return plan, None


def _lookup(d: dict, keys: tuple[str, ...], bare: bool = False) -> str:
    """The first of `keys` found in d, formatted with the unit its name ends in (none when `bare`: the table's
    header names it); 'not given' when none is."""
    for k in keys:
        if k in d:
            v = d[k]
            if isinstance(v, dict):
                v, unit = v.get("value"), str(v.get("unit", ""))
            else:
                unit = UNITS.get(k.rsplit("_", 1)[-1], "") if "_" in k else ""
            return fmt(v, "" if bare and unit not in ("V", "uV", "mV") else unit)
    return NOT_GIVEN


def _path(d: dict, path: str, unit: str) -> str:
    """The value at a dotted path of plan.json (list indices as numbers), formatted; 'not given' when absent."""
    cur = d
    for part in path.split("."):
        if isinstance(cur, list) and part.isdigit() and int(part) < len(cur):
            cur = cur[int(part)]
        elif isinstance(cur, dict) and part in cur:
            cur = cur[part]
        else:
            return NOT_GIVEN
    if isinstance(cur, str):
        return cur
    return fmt(cur, unit)


def plan_section(plan: dict | None, why: str | None) -> list[str]:
    L = ["## Plan (drsar plan)", ""]
    if plan is None:
        return L + [why, ""]
    L.append("Read from build/system/plan.json.")
    L.append("")
    L += [f"- {label}: {_path(plan, path, unit)}" for label, path, unit in PLAN_SCALARS]
    L.append("")
    steps = next((plan[k] for k in PLAN_STEPS if k in plan), None)
    if not isinstance(steps, list) or not steps or not all(isinstance(s, dict) for s in steps):
        return L + ["Step table: not given in build/system/plan.json.", ""]
    L += _table(tuple(c for c, _ in STEP_COLUMNS), [tuple(_lookup(s, keys, bare=True) for _, keys in STEP_COLUMNS)
                                                     for s in steps])
    return L + ["", "units and margin: units of the smallest switched step.", ""]


# --------------------------------------------------------------------------------------------- datasheet
def head_section(report: dict, st: model.Settings) -> list[str]:
    s = report.get("settings", {})
    return [
        "# drsar system model: datasheet",
        "",
        f"Written by `{report.get('command', NOT_GIVEN)}` at commit {report.get('commit', NOT_GIVEN)} "
        f"(specification sha256 {report.get('spec_sha256') or NOT_GIVEN}); the figures are in build/system/fft.json. "
        f"Verdict of the command: {str(report.get('verdict', NOT_GIVEN)).upper()}.",
        "",
        "What this is: a behavioural model of the converter, run in numpy, not a circuit simulation and not an "
        "extracted view. The DAC's weights come from nodal analysis of the specification's capacitors with one "
        "Monte Carlo draw of capacitor mismatch per die (the kit's cap_mim_m3_1 mismatch model, binding, and "
        f"{st.stress_sigma * 100:g} % on every capacitor, stress); each comparator is a threshold with its "
        "input-referred noise and a residual offset, the sampled kT/C noise is added, every sample is converted "
        "twice (offset double conversion) and the LMS of Nunes Section II-B learns the weights from the decisions. "
        f"Each of {s.get('draws', NOT_GIVEN)} draws (seed {s.get('seed', NOT_GIVEN)}) per mismatch case runs at "
        f"every sign-off corner ({', '.join(c.name for c in st.corners)}) with noise off and on, and a coherent "
        f"{st.n}-point FFT (bin {st.k}, fin {st.fin / 1e6:.4g} MHz, fs {st.fs / 1e6:g} MS/s, "
        f"{20 * np.log10(st.amplitude):.1f} dBFS) gives ENOB, SNDR, SFDR and THD. Every figure here is "
        f"{BASIS}: no figure on this page is a sign-off of the extracted converter.",
        "",
    ]


def rows_section(report: dict) -> list[str]:
    rows = report.get("rows") or {}
    out = []
    for name, r in rows.items():
        unit = r.get("unit", "")
        at = r.get("at") or {}
        fig = (f"not measured ({r.get('reason', 'no value')})" if r.get("value") is None
               else f"{fmt(r['value'], unit)} ({at.get('corner', NOT_GIVEN)}, draw {at.get('draw', NOT_GIVEN)})")
        out.append((name, r.get("kind", NOT_GIVEN), f"{_sense(r.get('sense'))} {fmt(r.get('limit'), unit)}", fig,
                    str(r.get("verdict", NOT_GIVEN)).upper(), BASIS))
    L = ["## Rows", "", "The least figure over every kit-mismatch draw and corner, after calibration, ODC on, "
         "noise on (spec [rows]).", ""]
    head = ("row", "kind", "limit", "model figure", "verdict", "basis")
    L += _table(head, out) if out else ["No rows in the report."]
    L.append("")
    L += [f"- {name}: {r['text']}" for name, r in rows.items() if r.get("text")]
    return L + [""]


def checks_section(report: dict) -> list[str]:
    checks = report.get("checks") or {}
    L = ["## Checks", "", "Each is a term of the command's verdict.", ""]
    rows = [(name, str(c.get("verdict", NOT_GIVEN)).upper(), c.get("detail", NOT_GIVEN)) for name, c in checks.items()]
    L += _table(("term", "verdict", "detail"), rows) if rows else ["No checks in the report."]
    return L + [""]


def _dist(d: dict | None, fig: str, key: str, unit: str) -> str:
    v = ((d or {}).get(fig) or {}).get(key)
    return fmt(v, unit) if v is not None else "not run"


def distribution_section(report: dict, st: model.Settings) -> list[str]:
    summary = report.get("summary") or {}
    L = ["## Distributions", ""]
    for mis in model.MISMATCH:
        s = summary.get(mis)
        L.append(f"### {_mismatch_text(mis, st)}")
        L.append("")
        if not s:
            L += [f"Not run: the report has no {mis} loops.", ""]
            continue
        rows = []
        for mode in model.MODES:
            for noise in model.NOISE:
                d = (s.get(mode) or {}).get(noise)
                n = ((d or {}).get("enob") or {}).get("n", "0")
                rows.append((mode, noise, n, _dist(d, "enob", "min", "bit"), _dist(d, "enob", "p5", "bit"),
                             _dist(d, "enob", "median", "bit"), _dist(d, "sfdr_db", "min", "dB"),
                             _dist(d, "thd_db", "max", "dB")))
        L += _table(("mode", "noise", "loops", "ENOB min", "ENOB p5", "ENOB median", "SFDR min", "THD max (worst)"),
                    rows)
        L.append("")
    L.append("Modes: before = planned weights, ODC on; after = LMS weights, ODC on (the binding rows); "
             "frozen_odc_off = LMS weights frozen, one conversion a sample; true = the draw's own weights, ODC on.")
    return L + [""]


def budget_limits(tree, path: str = "budgets") -> list[tuple[str, dict]]:
    """Every table under [budgets] that holds a 'limit', with its dotted name, in the file's order."""
    if not isinstance(tree, dict):
        return []
    if "limit" in tree:
        return [(path, tree)]
    out = []
    for k, v in tree.items():
        out += budget_limits(v, f"{path}.{k}")
    return out


def _sentence(x) -> str:
    return _cell(x if x is not None else NOT_GIVEN).rstrip(".") + "."


def budgets_section(spec: dict) -> list[str]:
    L = ["## Derived limits (spec [budgets])", ""]
    found = budget_limits(spec.get("budgets"))
    if not found:
        return L + ["absent: the specification has no [budgets] limits (none derived yet).", ""]
    for name, b in found:
        unit = str(b.get("unit", ""))
        L.append(f"- {name}: {_sense(b.get('sense'))} {fmt(b.get('limit'), unit)}. "
                 f"Derivation: {_sentence(b.get('derivation'))} Source: {_sentence(b.get('source'))}")
    return L + [""]


def plots_section(shown: dict, missing: dict) -> list[str]:
    L = ["## Plots", ""]
    for name in PLOT_NAMES:
        if name in shown:
            L += [f"![{name}](system/{name}.png)", "", f"{name}.png: {shown[name][1]}", ""]
        else:
            L += [f"{name}.png: not made: {missing.get(name, 'no reason given')}.", ""]
    return L


def not_shown_section(missing: dict, plan_why: str | None, spec: dict) -> list[str]:
    L = ["## Not run or not shown here", "",
         "- the extracted weights (drsar fft --extracted): wait for the DAC layout; every figure above uses the "
         "weights of the specification's capacitors",
         "- the major-carry codes at transistor level: wait for the converter",
         "- no figure here is from an extracted netlist or a transistor-level run of the converter",
         "- the noise check's kT/C-alone case is recorded in build/system/fft.json, not judged: 40 uV of kT/C only "
         "partly dithers the smallest step, and neither quantisation estimate predicts that case to the check's "
         "tolerance (drsar/system/noisecheck.py); the cases judged are comparators alone and everything on",
         "- the stretch sample-rate rows (17.5 MS/s with ODC, 35 MS/s with frozen weights): the model has no time; "
         "the frozen-weight, ODC-off figures above are that mode's ENOB at 10 MS/s"]
    if plan_why:
        L.append(f"- the plan: {plan_why}")
    if not budget_limits(spec.get("budgets")):
        L.append("- the derived limits: absent ([budgets] holds none)")
    L += [f"- {name}.png: {why}" for name, why in missing.items()]
    return L + [""]


def datasheet(spec: dict, report: dict, st: model.Settings, shown: dict, missing: dict,
              plan: dict | None, plan_why: str | None) -> str:
    L = (head_section(report, st) + rows_section(report) + checks_section(report)
         + distribution_section(report, st) + plan_section(plan, plan_why) + budgets_section(spec)
         + plots_section(shown, missing) + not_shown_section(missing, plan_why, spec))
    return "\n".join(L)


# --------------------------------------------------------------------------------------------- writing
def copy_plots(shown: dict, dest: Path) -> list[Path]:
    """Copy the plots made into dest; remove the copies of the plots not made this time."""
    dest.mkdir(parents=True, exist_ok=True)
    out = []
    for name in PLOT_NAMES:
        target = dest / f"{name}.png"
        if name in shown:
            shutil.copyfile(shown[name][0], target)
            out.append(target)
        else:
            target.unlink(missing_ok=True)
    return out


def write(spec: dict, report: dict, kept: dict, st: model.Settings) -> list[Path]:
    """The plots (build/system/*.png), their copies (docs/system/*.png) and docs/system.md; the files written."""
    out = system_dir()
    out.mkdir(parents=True, exist_ok=True)
    shown, missing = make_plots(out, report, kept, st)
    docs = repo_root() / "docs"
    copies = copy_plots(shown, docs / "system")
    plan, plan_why = read_plan(out / PLAN_FILE)
    md = docs / "system.md"
    md.write_text(datasheet(spec, report, st, shown, missing, plan, plan_why))
    return [p for p, _ in shown.values()] + copies + [md]
