"""DAC switching energy per sample under the specification's switching ([dac.switching]), by charge accounting.

Each side's network (drsar.system.dac) holds two floating top-plate nets. In an event some bottom plates move
to a new source; the nets move by the weights (charge on a floating net is kept); every plate's charge change
C_i (dV_bottom - dV_net) is delivered by the source that plate is on after the event. When the top-plate switches
are closed (sampling) the nets are forced to V_CM and the V_CM source delivers the nets' charge change too.
A source of voltage V delivering charge Q gives V Q (negative: it takes charge back).

One sample with ODC, both sides (positive side "up" is V_REF, negative side "up" is GND):
  sample   the sampling plates to the input V_CM +- x/2 (the input source: not the DAC's energy), C_P to V_CM, the
           top nets to V_CM (V_CM source)
  hold     top switches open; the sampling plates to V_CM; C_P of the positive side to GND and of the negative
           side to V_REF (perturbation +1, as drsar.system.converter: r + W_P V_REF)
  convert  decisions 1..13 of D+: on +1 the positive side's capacitor to V_REF and the negative side's to GND
  reset    the switched capacitors back to V_CM, C_P the other way (perturbation -1)
  convert  decisions 1..13 of D-
  (the next sample's sampling event returns every plate and net)
Returned per sample (J, C): V_REF times the charge from V_REF, the V_CM source's net charge and the charge it
sources (the sum of its positive deliveries, event by event; in an event the one V_CM source delivers what both
sides together draw, and on equal sides their shares cancel), and e_refs = V_REF Q_ref + V_CM Q_cm,sourced: the
energy the two reference inputs deliver, the charge V_CM takes back counted as no saving. (Were V_CM buffered
from the supply, the buffer would pay V_DD, not V_CM, for what it sources: drsar budget reports that difference.)
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import dac

SOURCES = ("ref", "cm", "gnd", "in")


@dataclass
class Side:
    arr: dac.Array
    up: str                    # the source a +1 decision connects ("ref" on the positive side, "gnd" on the other)
    names: list[str]
    C: np.ndarray              # F
    net: np.ndarray            # 0 MSB, 1 LSB
    kinv: np.ndarray
    vb: np.ndarray             # (n, caps) bottom-plate voltages
    src: np.ndarray            # (n, caps) source index
    vt: np.ndarray             # (n, 2) net voltages


def _side(arr: dac.Array, up: str, n: int, vcm: float) -> Side:
    names = arr.array_caps
    C = np.array([arr.caps[x] * 1e-15 for x in names])
    net = np.array([arr.net(x) for x in names])
    return Side(arr=arr, up=up, names=names, C=C, net=net, kinv=np.linalg.inv(dac.kmatrix(arr)),
                vb=np.full((n, len(names)), vcm), src=np.full((n, len(names)), SOURCES.index("cm")),
                vt=np.full((n, 2), vcm))


def _net_charge(s: Side, vb: np.ndarray, vt: np.ndarray) -> np.ndarray:
    """Charge on each top net (n, 2): its plates' and the bridge's and parasitics' (K vt minus the plates' term)."""
    K = dac.kmatrix(s.arr)
    q = vt @ K.T
    for j in (0, 1):
        m = s.net == j
        q[:, j] -= (vb[:, m] * s.C[m]).sum(axis=1)
    return q


class Ledger:
    def __init__(self, n: int, levels: dict[str, float]):
        self.levels = levels
        self.q = {k: np.zeros(n) for k in SOURCES}
        self.cm_sourced = np.zeros(n)

    def add(self, dq_by_src: dict[str, np.ndarray]) -> None:
        for k, v in dq_by_src.items():
            self.q[k] += v
        if "cm" in dq_by_src:
            self.cm_sourced += np.clip(dq_by_src["cm"], 0.0, None)


def _move(s: Side, vb_new: np.ndarray, src_new: np.ndarray, force_vt: np.ndarray | None = None) -> dict:
    """One side's part of an event: plates to vb_new on src_new; the nets float (or are forced to force_vt by the
    V_CM switches). Returns the charge each source delivers to this side."""
    dvb = vb_new - s.vb
    if force_vt is None:
        inj = np.stack([(dvb[:, s.net == j] * s.C[s.net == j]).sum(axis=1) for j in (0, 1)], axis=1)
        vt_new = s.vt + inj @ s.kinv.T
        net_dq = None
    else:
        vt_new = np.broadcast_to(force_vt, s.vt.shape).copy()
        net_dq = (_net_charge(s, vb_new, vt_new) - _net_charge(s, s.vb, s.vt)).sum(axis=1)
    dq_plate = s.C * (dvb - (vt_new - s.vt)[:, s.net])
    by_src = {}
    for i, k in enumerate(SOURCES):
        by_src[k] = (dq_plate * (src_new == i)).sum(axis=1)
    if net_dq is not None:
        by_src["cm"] = by_src["cm"] + net_dq
    s.vb, s.src, s.vt = vb_new, src_new, vt_new
    return by_src


def _event(led: "Ledger", parts: list[dict]) -> None:
    """One event of both sides: each source delivers the sum of its two sides' charges (one V_CM source serves
    both sides, so what one side returns the other takes in the same event)."""
    led.add({k: sum(p[k] for p in parts) for k in SOURCES})


def _set(s: Side, cols: list[int], level: np.ndarray | float, src: np.ndarray | int):
    vb, sr = s.vb.copy(), s.src.copy()
    for c in cols:
        vb[:, c] = level
        sr[:, c] = src
    return vb, sr


def per_sample(pos: dac.Array, neg: dac.Array, x: np.ndarray, Dp: np.ndarray, Dm: np.ndarray, vref: float) -> dict:
    """Energy and charges per sample (arrays of n) for the input record x (differential, V) converted to the
    decisions Dp, Dm (drsar.system.converter.odc_pair). Runs two samples' worth of events so the first sample
    starts from the state a previous one leaves; returns the second."""
    n = x.shape[0]
    vcm = vref / 2
    lev = {"ref": vref, "cm": vcm, "gnd": 0.0, "in": None}
    sides = [_side(pos, "ref", n, vcm), _side(neg, "gnd", n, vcm)]
    idx = {k: SOURCES.index(k) for k in SOURCES}
    order = pos.switch_order
    for rep in range(2):
        led = Ledger(n, lev)
        parts = []
        for sgn, s in zip((+1, -1), sides):
            samp = [i for i, nm in enumerate(s.names) if nm != "C_P"]
            cp = s.names.index("C_P")
            vb, sr = s.vb.copy(), s.src.copy()
            for c in samp:
                vb[:, c] = vcm + sgn * x / 2
                sr[:, c] = idx["in"]
            vb[:, cp], sr[:, cp] = vcm, idx["cm"]
            parts.append(_move(s, vb, sr, force_vt=np.full(2, vcm)))
        _event(led, parts)
        for p, D in ((+1, Dp), (-1, Dm)):
            parts = []
            for sgn, s in zip((+1, -1), sides):
                samp = [i for i, nm in enumerate(s.names) if nm != "C_P"]
                cp = s.names.index("C_P")
                vb, sr = _set(s, samp, vcm, idx["cm"])
                # perturbation p raises r: the positive side's C_P down, the negative side's up
                to_ref = (sgn * p) < 0
                vb[:, cp] = vref if to_ref else 0.0
                sr[:, cp] = idx["ref"] if to_ref else idx["gnd"]
                parts.append(_move(s, vb, sr))
            _event(led, parts)
            for k, name in enumerate(order):
                d = D[:, k]
                parts = []
                for s in sides:
                    c = s.names.index(name)
                    to_ref = (d > 0) if s.up == "ref" else (d <= 0)
                    vb, sr = s.vb.copy(), s.src.copy()
                    vb[:, c] = np.where(to_ref, vref, 0.0)
                    sr[:, c] = np.where(to_ref, idx["ref"], idx["gnd"])
                    parts.append(_move(s, vb, sr))
                _event(led, parts)
    e_ref = vref * led.q["ref"]
    return {"e_ref": e_ref, "q_ref": led.q["ref"], "q_cm_net": led.q["cm"], "q_cm_sourced": led.cm_sourced,
            "e_cm_net": vcm * led.q["cm"], "e_refs": e_ref + vcm * led.cm_sourced}


def summary(res: dict) -> dict:
    """Mean and greatest per-sample values of every quantity."""
    return {k: {"mean": float(np.mean(v)), "max": float(np.max(v))} for k, v in res.items()}
