"""drsar plan: the sub-radix-2 split DAC of [dac], recomputed from its capacitors (drsar requirements, commands).

    drsar plan spec/drsar.toml

Every weight comes from drsar.system.dac (nodal analysis of the two top-plate nets; for C_P in the LSB array and
no parasitics that is Nunes equations (9)-(11) with the C_B C_P term in the denominator). Definitions:

  V_REF        the nominal corner's supply: corner "tt" of [corners] (1.8 V).
  W_k          the top-plate weight of step k (k = 1..14) as a fraction of V_REF: the differential comparator
               input moves by W_k V_REF when decision k switches its capacitor (dac.steps; W_14 = W_13 / 2).
  G            the input gain (the comparator net's move per volt of input), with the parasitics of
               [dac.parasitics] (zero until extraction gives them).
  FS           the differential full scale, input-referred: FS = 2 V_REF range_top / G, range_top = the switched
               steps plus one more of the smallest (= 2 V_REF = 3.6 V peak-to-peak for the planned array).
  LSB          the LSB of [meta].resolution_bit (12): FS / 4096, input-referred; at the comparator it is LSB G.
  smallest     the smallest switched step W_13 (C_LSB1): "units of the smallest step".
  m_k          the redundancy margin of step k = 1..13 (dac.margins): sum(W_j, j = k+1..13) + W_13 - W_k.
               A gap is any m_k < -GAP_REL W_1.

Printed, per step: bit and comparator (dac.step_map), the capacitor switched ("none" for step 14) and its value,
W_k (fraction of V_REF, and W_k V_REF in mV at the comparator), W_k / G (fraction, and mV input-referred), W_k in
units of the smallest step and in LSB, the radix W_k / W_{k+1}, and m_k in units of the smallest step, in LSB and
in mV at the comparator input (m_k V_REF). Then: the decision mapping of [dac.switching] with its source; the
perturbation (C_P's weight in smallest steps: the "16-LSB perturbation" is 16 smallest steps; in LSB, one
conversion's shift, the two ODC conversions differing by twice it; in mV at the comparator and input-referred);
the full scale and the LSB; the kT/C floor at the nominal corner and at the hottest sign-off corner (differential
noise at the comparator net sqrt(var_pos + var_neg), input-referred (/G), the capacitance the noise sees, and the
ENOB ceiling it alone sets for a full-scale sine: SNR = 20 log10((FS / 2 / sqrt 2) / noise_in), ENOB = (SNR -
1.76) / 6.02); at each of those corners FS is taken with that corner's own supply as V_REF (the DAC switches to
the corner's supply), so the hot corner's ceiling is the one of its own, smaller full scale; and G with the
parasitics.

Exit code: 0 with no gap; 1 with a gap, after one line per gap step; 2 (DrsarError through the CLI) on a
malformed or inconsistent spec or a spec file that cannot be read. Writes build/system/plan.json with every
printed figure; an earlier plan.json is removed first, so that a run that stops on an error leaves none behind.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spec as specmod
from ..errors import DrsarError
from ..paths import repo_root, system_dir
from ..tools import git_commit, sha256_file
from . import dac

NOMINAL = "tt"
GAP_REL = 1e-12            # a margin below -GAP_REL W_1 is a gap (rounding of the sums stays far inside it)
PARASITICS_NOTE = "zero until extraction of the DAC gives them"

# the step table: (title, unit, JSON key, width, format); None prints "-", except the radix (blank)
COLUMNS = [
    ("step", "", "step", 4, "d"), ("bit", "", "bit", 3, "d"), ("comp", "", "comparator", 5, "s"),
    ("cap", "", "capacitor", 6, "s"), ("C", "fF", "c_fF", 7, ".1f"),
    ("W_top", "V_REF", "w_top", 10, ".7f"), ("W_top", "mV", "w_top_mV", 9, ".3f"),
    ("W_in", "V_REF", "w_in", 10, ".7f"), ("W_in", "mV", "w_in_mV", 9, ".3f"),
    ("W", "steps", "w_units", 10, ".4f"), ("W", "LSB", "w_lsb12", 10, ".4f"),
    ("radix", "next", "radix_next", 6, ".4f"),
    ("m", "steps", "margin_units", 9, ".4f"), ("m", "LSB", "margin_lsb12", 9, ".4f"),
    ("m", "mV", "margin_mV", 8, ".4f"),
]


# --------------------------------------------------------------------------------------------- the gate
def gap_steps(W) -> list[int]:
    """The steps (1-based) whose margin is a gap, every one of them, for step weights W (the last one the
    step that switches nothing). DrsarError when W is not at least two positive finite numbers."""
    w = np.asarray(W, dtype=float)
    if w.ndim != 1 or w.size < 2 or not np.all(np.isfinite(w)) or np.any(w <= 0):
        raise DrsarError(f"plan: the step weights must be two or more positive finite numbers, got {list(w.ravel())}")
    return [k + 1 for k, m in enumerate(dac.margins(w)) if m < -GAP_REL * w[0]]


def least(values) -> int:
    """The index of the least value (the first one on a tie)."""
    vals = list(values)
    if not vals:
        raise DrsarError("plan: no values to pick the least from")
    return min(range(len(vals)), key=lambda i: vals[i])


def hottest(corners: list[dict]) -> dict:
    """The corner with the greatest temperature (the first one on a tie)."""
    if not corners:
        raise DrsarError("plan: no sign-off corners to pick the hottest from")
    return max(corners, key=lambda c: c["temp"])   # max keeps the first of equal keys


# --------------------------------------------------------------------------------------------- figures
@dataclass(frozen=True)
class Scale:
    """Converts a weight (fraction of V_REF at the comparator net) into the units the plan prints."""
    st: dac.Steps
    vref: float
    lsb: float          # V, input-referred

    def of(self, x: float) -> tuple[float, float, float]:
        """x in units of the smallest step, in LSB (input-referred) and in mV at the comparator."""
        x = float(x)
        return x / self.st.smallest, x * self.vref / self.st.G / self.lsb, x * self.vref * 1e3


def resolution(spec: dict) -> int:
    bits = spec.get("meta", {}).get("resolution_bit")
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise DrsarError(f"spec: meta.resolution_bit must be a whole number of bits, got {bits!r}")
    return bits


def full_scale(st: dac.Steps, vref: float, bits: int) -> dict:
    fs = 2.0 * vref * st.range_top / st.G
    return {"vref": vref, "range_top": st.range_top, "G": st.G, "fs_V": fs, "resolution_bit": bits,
            "lsb_V": fs / 2 ** bits, "lsb_top_V": fs / 2 ** bits * st.G,
            "smallest_top": st.smallest, "smallest_mV": st.smallest * vref * 1e3}


MARGIN_KEYS = ("margin_units", "margin_lsb12", "margin_mV")


def step_rows(st: dac.Steps, arr: dac.Array, smap: list[dict], sc: Scale) -> list[dict]:
    m = st.margins()
    n = len(st.W)
    rows = []
    for k in range(n):
        w, cap, last = float(st.W[k]), st.caps[k], k == n - 1
        units, lsb, mv = sc.of(w)
        rows.append({"step": k + 1, "bit": smap[k]["bit"], "comparator": smap[k]["comparator"],
                     "capacitor": cap or "none", "c_fF": arr.caps[cap] if cap else None,
                     "w_top": w, "w_top_mV": mv, "w_in": w / st.G, "w_in_mV": mv / st.G, "w_units": units,
                     "w_lsb12": lsb, "radix_next": None if last else w / float(st.W[k + 1]),
                     **dict(zip(MARGIN_KEYS, (None,) * 3 if last else sc.of(m[k])))})
    return rows


def perturbation(st: dac.Steps, arr: dac.Array, sc: Scale) -> dict:
    units, lsb, mv = sc.of(st.wp)
    return {"capacitor": "C_P", "c_fF": arr.caps["C_P"], "array": arr.cp_array, "w_top": float(st.wp),
            "units": units, "lsb12": lsb, "odc_difference_lsb12": 2 * lsb, "mV_top": mv, "mV_in": mv / st.G}


def ktc(arr: dac.Array, st: dac.Steps, corner: dict, role: str) -> dict:
    """The kT/C floor at one corner, with that corner's supply as V_REF for the full scale."""
    vref = float(corner["vdd"])
    top = math.sqrt(2 * dac.ktc_variance(arr, float(corner["temp"])))
    noise_in = top / st.G
    fs = 2.0 * vref * st.range_top / st.G
    snr = 20 * math.log10(fs / 2 / math.sqrt(2) / noise_in)
    return {"corner": corner["name"], "role": role, "temp_C": float(corner["temp"]), "vref": vref, "fs_V": fs,
            "c_eff_fF": dac.c_effective(arr) * 1e15, "uV_top": top * 1e6, "uV_in": noise_in * 1e6,
            "snr_db": snr, "enob_ceiling": (snr - 1.76) / 6.02}


def ktc_corners(spec: dict) -> list[tuple[dict, str]]:
    nom = specmod.corner(spec, NOMINAL)
    hot = hottest(specmod.signoff_corners(spec))
    if hot["name"] == nom["name"]:
        return [(nom, "nominal and hottest sign-off")]
    return [(nom, "nominal"), (hot, "hottest sign-off")]


def _text(d: dict, key: str, where: str) -> str:
    v = d.get(key)
    if not isinstance(v, str) or not v.strip():
        raise DrsarError(f"spec: {where} has no '{key}' text")
    return v


def mapping(spec: dict, arr: dac.Array) -> dict:
    sw = spec["dac"]["switching"]
    n = len(arr.switch_order)
    return {"scheme": _text(sw, "scheme", "dac.switching"), "first_comparison": "before any capacitor switches",
            "switch_order": list(arr.switch_order),
            "decisions": f"decision k = 1..{n} switches switch_order[k-1] from V_CM to V_REF on one side and to "
                         f"GND on the other", "last_decision": f"decision {n + 1} switches nothing",
            "termination": arr.termination, "perturbation": f"C_P in the {arr.cp_array} array",
            "source": _text(sw, "source", "dac.switching")}


def compute(spec: dict) -> dict:
    """Every figure of the plan (plan.json without command, commit and spec hash). DrsarError on a malformed or
    inconsistent spec."""
    arr = dac.from_spec(spec)
    st = dac.steps(arr)
    vref = float(specmod.corner(spec, NOMINAL)["vdd"])
    fsd = full_scale(st, vref, resolution(spec))
    sc = Scale(st, vref, fsd["lsb_V"])
    rows = step_rows(st, arr, dac.step_map(spec, len(st.W)), sc)
    switched = rows[:-1]
    i = least(r["margin_units"] for r in switched)
    gaps = [rows[k - 1] for k in gap_steps(st.W)]
    keep = ("step", "bit", "capacitor") + MARGIN_KEYS
    return {"vref": vref, "corner": NOMINAL, "steps": rows, "perturbation": perturbation(st, arr, sc),
            "full_scale": fsd, "ktc": [ktc(arr, st, c, role) for c, role in ktc_corners(spec)],
            "gain": {"G": st.G, "parasitics_fF": dict(arr.par), "note": PARASITICS_NOTE},
            "mapping": mapping(spec, arr),
            "least_margin": {k: switched[i][k] for k in keep},
            "gaps": [{k: g[k] for k in keep} for g in gaps], "verdict": "fail" if gaps else "pass"}


# --------------------------------------------------------------------------------------------- printing
def _cell(v, width: int, fmt: str, key: str) -> str:
    if v is None:
        return " " * width if key == "radix_next" else f"{'-':>{width}s}"
    return f"{v:>{width}{fmt}}"


def table(rows: list[dict]) -> list[str]:
    head = " ".join(f"{t:>{w}s}" for t, _, _, w, _ in COLUMNS)
    units = " ".join(f"{('(' + u + ')') if u else '':>{w}s}" for _, u, _, w, _ in COLUMNS)
    body = [" ".join(_cell(r[k], w, f, k) for _, _, k, w, f in COLUMNS) for r in rows]
    return [head, units] + body


def gap_line(g: dict) -> str:
    k = g["step"]
    return (f"gap at step {k} (bit {g['bit']}, {g['capacitor']}): m_{k} = {g['margin_units']:.4f} smallest steps "
            f"= {g['margin_lsb12']:.4f} LSB = {g['margin_mV']:.4f} mV at the comparator input")


def mapping_lines(mp: dict) -> list[str]:
    return [f"decision mapping ([dac.switching], scheme {mp['scheme']}): the first comparison is made "
            f"{mp['first_comparison']}; {mp['decisions']}, in the order {', '.join(mp['switch_order'])}; "
            f"{mp['last_decision']}; {mp['termination']} terminates the LSB array and never switches; "
            f"{mp['perturbation']}", f"  source: {mp['source']}"]


def figure_lines(r: dict) -> list[str]:
    fsd, p, g = r["full_scale"], r["perturbation"], r["gain"]
    par = ", ".join(f"{k} {v:.1f} fF" for k, v in g["parasitics_fF"].items())
    return [f"perturbation: {p['capacitor']} = {p['c_fF']:.1f} fF in the {p['array']} array: "
            f"w_P = {p['w_top']:.7f} V_REF = {p['units']:.4f} smallest steps = {p['lsb12']:.4f} LSB (one "
            f"conversion's shift; the two ODC conversions differ by {p['odc_difference_lsb12']:.4f} LSB) "
            f"= {p['mV_top']:.4f} mV at the comparator = {p['mV_in']:.4f} mV input-referred",
            f"full scale: FS = {fsd['fs_V']:.6f} V peak-to-peak differential, input-referred (range_top "
            f"{fsd['range_top']:.7f} V_REF); LSB = FS / {2 ** fsd['resolution_bit']} = {fsd['lsb_V']:.9f} V "
            f"input-referred = {fsd['lsb_top_V']:.9f} V at the comparator; smallest step = "
            f"{fsd['smallest_mV']:.4f} mV at the comparator",
            f"input gain: G = {g['G']:.9f} with parasitics {par} ({g['note']})"]


def ktc_line(k: dict) -> str:
    return (f"kT/C at {k['corner']} ({k['role']}, {k['temp_C']:.1f} C, V_REF {k['vref']:.3f} V): "
            f"{k['uV_top']:.3f} uV rms differential at the comparator = {k['uV_in']:.3f} uV input-referred, "
            f"C_eff {k['c_eff_fF']:.2f} fF; alone with FS {k['fs_V']:.3f} V: SNR {k['snr_db']:.2f} dB, "
            f"ENOB ceiling {k['enob_ceiling']:.2f} bit")


def lines(r: dict) -> list[str]:
    """The printed plan, line by line (every figure is also in plan.json)."""
    lm = r["least_margin"]
    return ([f"drsar plan: split DAC, V_REF = {r['vref']:.3f} V (corner {r['corner']}), {len(r['steps'])} steps; "
             f"steps = units of the smallest step W_13; LSB = the {r['full_scale']['resolution_bit']}-bit LSB, "
             f"input-referred", ""]
            + table(r["steps"]) + [""] + mapping_lines(r["mapping"]) + [""] + figure_lines(r)
            + [ktc_line(k) for k in r["ktc"]]
            + [f"least margin: step {lm['step']} ({lm['capacitor']}): {lm['margin_units']:.4f} smallest steps = "
               f"{lm['margin_lsb12']:.4f} LSB = {lm['margin_mV']:.4f} mV at the comparator input"]
            + [gap_line(gp) for gp in r["gaps"]]
            + [f"verdict: {r['verdict'].upper()} ({len(r['gaps'])} gap step(s) of redundancy)"])


# --------------------------------------------------------------------------------------------- the command
def out_path() -> Path:
    return system_dir() / "plan.json"


def _shown(p: Path) -> str:
    root = repo_root()
    return str(p.relative_to(root)) if p.is_relative_to(root) else str(p)


def main(spec: dict, spec_path: str | Path) -> int:
    """drsar plan <spec_path>: `spec` is that file, loaded (drsar.spec.load). Prints the plan, writes plan.json;
    1 when a step has a gap, else 0."""
    out = out_path()
    out.unlink(missing_ok=True)
    report = {"command": f"drsar plan {spec_path}", "commit": git_commit(repo_root()),
              "spec_sha256": sha256_file(Path(spec_path), "spec"), **compute(spec)}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=1) + "\n")
    print("\n".join(lines(report)))
    print(f"wrote {_shown(out)}")
    return 1 if report["gaps"] else 0
