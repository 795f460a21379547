"""The split-capacitor DAC of the specification's [dac]: capacitor network, weights, steps and redundancy.

One side of the differential DAC is two floating top-plate nets, MSB (the comparator's input) and LSB, joined by
the bridge capacitor C_B. Every array capacitor has its bottom plate on a switch and its top plate on one of the
two nets; C_P sits in the array [dac].cp_array names. The parasitics of [dac.parasitics] load the nets.

Weights come from nodal analysis, not from closed formulas: with K the 2x2 capacitance matrix of the two nets,
a bottom-plate step dV on capacitor C (top plate on net n) moves the MSB net by C * inv(K)[MSB, n] * dV. For
C_P in the LSB array and no parasitics this is Nunes equations (9)-(11) with the LSB sum taken with C_P,

    w_LSB^i = C_LSB^i C_B / D,  w_MSB^i = C_MSB^i (C_B + C_LSB + C_P) / D,  w_P = C_P C_B / D,
    D = (C_B + C_LSB + C_P) C_MSB + C_B (C_LSB + C_P),

where C_LSB and C_MSB are the array sums without C_P. As printed, the denominator of (9)-(11) lacks the
C_B C_P term; the ngspice charge-redistribution run (drsar weights) is the check of which is right.

Differential: a decision moves one side's bottom plate from V_CM to V_REF and the other's to GND, so the
differential comparator input moves by (w_pos + w_neg) / 2 * V_REF; the step weights here are that mean
(equal sides: the weight of one side).

Steps (Nunes Section II-A; the mapping of [dac.switching]): decision k = 1..13 switches switch_order[k-1]; its
weight W_k is that capacitor's. Decision 14 switches nothing; its weight W_14 = W_13 / 2. The redundancy margin
of step k (k = 1..13) is

    m_k = sum(W_j, j = k+1..13) + W_13 - W_k.

If the residue before step k lies within m_k of its threshold and step k decides the wrong way while the later
steps decide right, the conversion still ends within W_14 of its input, as an errorless one does; a negative
m_k is a gap: some input then ends further off than any later step can mend (binary weights give m_k = 0).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, replace

import numpy as np

from ..errors import DrsarError

K_BOLTZMANN = 1.380649e-23
MSB, LSB = 0, 1
NET = {"MSB": MSB, "LSB": LSB}
RADIX_TOL = 0.005          # Table II rounds each multiple of the unit to two decimals: ratios stay within 0.5 %
NAME_RE = re.compile(r"^C_(MSB|LSB)(\d+)$")


@dataclass(frozen=True)
class Array:
    """One side of the DAC. Capacitances in fF, by name: C_MSB<i>, C_LSB<i>, C_P, C_B."""
    caps: dict[str, float]
    cp_array: str
    switch_order: tuple[str, ...]
    termination: str
    par: dict[str, float] = field(default_factory=lambda: {"top_msb": 0.0, "top_lsb": 0.0, "bridge": 0.0})

    @property
    def array_caps(self) -> list[str]:
        """The capacitors with a bottom-plate switch: every C_MSB<i>, C_LSB<i> and C_P."""
        return [n for n in self.caps if n != "C_B"]

    def net(self, name: str) -> int:
        if name == "C_P":
            return NET[self.cp_array]
        return NET[NAME_RE.match(name).group(1)]

    def scaled(self, factors: dict[str, float]) -> "Array":
        """A copy with each named capacitor multiplied by its factor (a mismatch draw)."""
        caps = {n: c * factors.get(n, 1.0) for n, c in self.caps.items()}
        return replace(self, caps=caps)

    def with_parasitics(self, **par: float) -> "Array":
        return replace(self, par={**self.par, **par})


# --------------------------------------------------------------------------------------------- from the spec
def _num(d: dict, key: str, where: str) -> float:
    if key not in d:
        raise DrsarError(f"spec: {where} has no '{key}'")
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise DrsarError(f"spec: {where}.{key} must be a finite number, got {v!r}")
    return float(v)


def _caps(d: dict, key: str) -> list[float]:
    if key not in d:
        raise DrsarError(f"spec: dac has no '{key}'")
    v = d[key]
    if not isinstance(v, list) or not v:
        raise DrsarError(f"spec: dac.{key} must be a non-empty list of capacitances in fF")
    out = []
    for i, c in enumerate(v):
        if isinstance(c, bool) or not isinstance(c, (int, float)) or not math.isfinite(c):
            raise DrsarError(f"spec: dac.{key}[{i}] must be a finite number, got {c!r}")
        if c <= 0:
            raise DrsarError(f"spec: dac.{key}[{i}] = {c} fF: a capacitor must be positive")
        out.append(float(c))
    return out


def from_spec(spec: dict) -> Array:
    """The nominal array of [dac], checked: DrsarError (one line) on anything missing or inconsistent."""
    d = spec.get("dac")
    if not isinstance(d, dict):
        raise DrsarError("spec: there is no [dac] section")
    steps = d.get("steps")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 2:
        raise DrsarError(f"spec: dac.steps must be a whole number of at least 2, got {steps!r}")
    c_lsb, c_msb = _caps(d, "c_lsb_fF"), _caps(d, "c_msb_fF")
    unit, radix = _num(d, "unit_fF", "dac"), _num(d, "radix", "dac")
    cb, cp = _num(d, "cb_fF", "dac"), _num(d, "cp_fF", "dac")
    for key, v in (("unit_fF", unit), ("cb_fF", cb), ("cp_fF", cp)):
        if v <= 0:
            raise DrsarError(f"spec: dac.{key} = {v}: a capacitor must be positive")
    if not 1.0 < radix <= 2.0:
        raise DrsarError(f"spec: dac.radix = {radix}: a sub-radix-2 DAC needs 1 < radix <= 2")
    cp_array = d.get("cp_array")
    if cp_array not in NET:
        raise DrsarError(f"spec: dac.cp_array must be 'LSB' or 'MSB', got {cp_array!r}")
    ncap = len(c_lsb) + len(c_msb)
    if ncap != steps:
        raise DrsarError(f"spec: dac.steps = {steps} does not match the capacitor count: {len(c_lsb)} in c_lsb_fF "
                         f"+ {len(c_msb)} in c_msb_fF = {ncap} (one terminates the LSB array, each other is "
                         f"switched by one decision, the last decision switches nothing)")
    sw = d.get("switching")
    if not isinstance(sw, dict):
        raise DrsarError("spec: there is no [dac.switching] section")
    order, term = sw.get("switch_order"), sw.get("termination")
    if not isinstance(order, list) or not all(isinstance(n, str) for n in order):
        raise DrsarError("spec: dac.switching.switch_order must be a list of capacitor names")
    caps = {f"C_MSB{i}": c for i, c in enumerate(c_msb)} | {f"C_LSB{i}": c for i, c in enumerate(c_lsb)}
    for n in order + [term]:
        if n not in caps:
            raise DrsarError(f"spec: dac.switching names {n!r}, which is not a capacitor of c_msb_fF or c_lsb_fF")
    if len(set(order)) != len(order):
        raise DrsarError("spec: dac.switching.switch_order names a capacitor twice")
    if term in order:
        raise DrsarError(f"spec: dac.switching.termination {term} is also in switch_order")
    if len(order) != steps - 1 or set(order) | {term} != set(caps):
        raise DrsarError(f"spec: dac.switching.switch_order must name every capacitor but the termination once "
                         f"({steps - 1} names for {steps} steps), it names {len(order)}")
    if caps[term] != unit or min(caps.values()) != unit:
        raise DrsarError(f"spec: dac.unit_fF = {unit} is not the smallest capacitor and the termination's value")
    for name, arr, first in (("c_msb_fF", c_msb, 0), ("c_lsb_fF", c_lsb, 1)):
        for i in range(first, len(arr) - 1):
            r = arr[i + 1] / arr[i]
            if abs(r / radix - 1.0) > RADIX_TOL:
                raise DrsarError(f"spec: dac.{name}[{i + 1}] / [{i}] = {r:.4f} is not the radix {radix} "
                                 f"(within {RADIX_TOL:.1%})")
    par_d = d.get("parasitics", {})
    par = {}
    for key in ("top_msb", "top_lsb", "bridge"):
        v = _num(par_d, f"{key}_fF", "dac.parasitics")
        if v < 0:
            raise DrsarError(f"spec: dac.parasitics.{key}_fF = {v}: a parasitic capacitance cannot be negative")
        par[key] = v
    caps |= {"C_P": cp, "C_B": cb}
    arr = Array(caps=caps, cp_array=cp_array, switch_order=tuple(order), termination=term, par=par)
    w = weights(arr)
    ws = [w[n] for n in order]
    if any(a < b for a, b in zip(ws, ws[1:])):
        raise DrsarError("spec: dac.switching.switch_order is not in order of falling weight")
    return arr


# --------------------------------------------------------------------------------------------- the network
def kmatrix(arr: Array) -> np.ndarray:
    """The 2x2 capacitance matrix (F) of the MSB and LSB top-plate nets, bottom plates held."""
    c = {n: v * 1e-15 for n, v in arr.caps.items()}
    par = {k: v * 1e-15 for k, v in arr.par.items()}
    cb = c["C_B"] + par["bridge"]
    tot = [0.0, 0.0]
    for n in arr.array_caps:
        tot[arr.net(n)] += c[n]
    return np.array([[tot[MSB] + cb + par["top_msb"], -cb],
                     [-cb, tot[LSB] + cb + par["top_lsb"]]])


def weights(arr: Array) -> dict[str, float]:
    """Top-plate weight of every switched-plate capacitor: the MSB net's move per volt on its bottom plate."""
    kinv = np.linalg.inv(kmatrix(arr))
    return {n: arr.caps[n] * 1e-15 * kinv[MSB, arr.net(n)] for n in arr.array_caps}


def gain(arr: Array) -> float:
    """Input gain: the MSB net's move per volt on every sampling capacitor's bottom plate (all but C_P)."""
    w = weights(arr)
    return sum(v for n, v in w.items() if n != "C_P")


def ktc_variance(arr: Array, temp_c: float) -> float:
    """Sampled thermal noise variance (V^2) of the MSB net of one side: k T inv(K)[MSB, MSB] (both nets are
    reset through their V_CM switches and released together)."""
    kinv = np.linalg.inv(kmatrix(arr))
    return K_BOLTZMANN * (temp_c + 273.15) * kinv[MSB, MSB]


def c_effective(arr: Array) -> float:
    """The capacitance (F) the sampled noise sees at the MSB net: 1 / inv(K)[MSB, MSB]."""
    return 1.0 / np.linalg.inv(kmatrix(arr))[MSB, MSB]


# --------------------------------------------------------------------------------------------- the steps
@dataclass(frozen=True)
class Steps:
    """The 14 decisions of one (differential) DAC: W[k-1] is the weight of decision k (fraction of V_REF)."""
    W: np.ndarray          # shape (steps,), the last one half of the one before
    wp: float              # C_P's weight
    G: float               # input gain
    caps: tuple[str, ...]  # the capacitor decision k switches ('' for the last)

    @property
    def smallest(self) -> float:
        """The smallest switched step (decision 13's weight): the unit of 'units of the smallest step'."""
        return float(self.W[-2])

    def margins(self) -> np.ndarray:
        return margins(self.W)

    @property
    def range_top(self) -> float:
        """Half the input range at the comparator net, as a fraction of V_REF: the switched steps plus one more
        of the smallest (inputs up to this end within W_14 of their code)."""
        return float(self.W[:-1].sum() + self.W[-2])


def margins(W: np.ndarray) -> np.ndarray:
    """m_k = sum(W_j, j=k+1..n-1) + W_{n-1} - W_k for the switched steps k = 1..n-1 (n = len(W))."""
    sw = np.asarray(W, dtype=float)[:-1]
    tail = np.concatenate([np.cumsum(sw[::-1])[::-1][1:], [0.0]])
    return tail + sw[-1] - sw


def steps(pos: Array, neg: Array | None = None) -> Steps:
    """The step weights of the differential DAC made of two sides (neg defaults to a copy of pos)."""
    neg = pos if neg is None else neg
    wp_, wn_ = weights(pos), weights(neg)
    order = pos.switch_order
    W = np.array([(wp_[n] + wn_[n]) / 2 for n in order])
    W = np.concatenate([W, [W[-1] / 2]])
    return Steps(W=W, wp=(wp_["C_P"] + wn_["C_P"]) / 2, G=(gain(pos) + gain(neg)) / 2,
                 caps=tuple(order) + ("",))


# --------------------------------------------------------------------------------------------- bits
def step_map(spec: dict, nsteps: int) -> list[dict]:
    """Step k (1-based) resolves bit nsteps-k (bit 0 is the LSB) with the comparator whose [comparators.*].bits
    holds it. DrsarError when the allocation does not give every bit exactly one comparator."""
    comps = spec.get("comparators")
    if not isinstance(comps, dict) or not comps:
        raise DrsarError("spec: there is no [comparators] section with the bit allocation")
    owner: dict[int, str] = {}
    for name, c in comps.items():
        bits = c.get("bits")
        if not isinstance(bits, list) or not all(isinstance(b, int) and not isinstance(b, bool) for b in bits):
            raise DrsarError(f"spec: comparators.{name}.bits must be a list of bit numbers")
        for b in bits:
            if b in owner:
                raise DrsarError(f"spec: bit {b} is given to both {owner[b]} and {name}")
            owner[b] = name
    want = set(range(nsteps))
    if set(owner) != want:
        missing = sorted(want - set(owner))
        extra = sorted(set(owner) - want)
        raise DrsarError(f"spec: the comparators' bits must be 0..{nsteps - 1} once each"
                         + (f"; no comparator has bit(s) {missing}" if missing else "")
                         + (f"; bit(s) {extra} are not steps" if extra else ""))
    return [{"step": k, "bit": nsteps - k, "comparator": owner[nsteps - k]} for k in range(1, nsteps + 1)]


def comparator_names(spec: dict) -> list[str]:
    """The comparators in the specification's order (comp1 .. comp4)."""
    return list(spec["comparators"])
