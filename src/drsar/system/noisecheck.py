"""The noise-only check of drsar fft: SNDR from the FFT against the SNDR predicted from noise powers measured apart.

At every corner, on the nominal die (no mismatch), with no comparator offsets and the planned weights (the
die's own), ODC on, RECORDS coherent records of the test sine, four runs:
  quiet        noise off, on a dense input (the test sine's amplitude at RECORDS x N random phases): the mean
               square of output minus input is the quantisation P_q of the converter. A coherent record has
               only N distinct inputs, whose quantisation errors the noise of the other runs smears (dither):
               the dense input gives the quantisation those runs see
  ktc          kT/C on, comparators quiet: recorded, not judged. 40 uV of kT/C only partly dithers the ~0.45 mV
               smallest step, and neither the coherent record's quantisation nor the dense input's then predicts
               the output to 0.3 dB (they bracket it, about 1 dB apart in a run of this check). That kT/C is
               drawn once per sample and shared by both conversions is a test of drsar.system.converter with a
               kT/C far above the step (tests/test_system_model.py), where dither no longer matters.
  comparators  kT/C off, every comparator at its noise limit: predicted P_q + P_c
  all          both: predicted P_q + (sigma_kTC / (W13 V_REF))^2 + P_c, kT/C from the capacitor network's
               inverse capacitance matrix (drsar.system.dac)
P_c is read from the ODC error record, not from the output: e = (b+ - b-) . w - 2 D_d holds the two conversions'
independent comparator noise (kT/C, shared by both, cancels), so the output mean (d+ + d-)/2 carries
P_c = (var(e, run) - var(e, quiet)) / 4. The signal power is the test sine's own, G A / W13 in digital units
(A the amplitude as a fraction of V_REF), not the FFT's. Measured and predicted SNDR must agree within TOL_DB.
What this shares with the FFT figures: the converter (drsar.system.converter) and the FFT's bin powers; what
it does not: the signal power and every noise term are found without the FFT.
"""
from __future__ import annotations

import numpy as np

from . import converter as cv, model, spectrum
from .stats import pick

RECORDS = 32
TOL_DB = 0.3
JUDGED = ("comparators", "all")
CASES = {"quiet": (False, False), "ktc": (True, False), "comparators": (False, True), "all": (True, True)}


def _run(st: model.Settings, die: cv.Die, ktc: bool, comp: bool, rng: np.random.Generator) -> dict:
    W, dn = model.planned_weights(st)
    noise = st.noise if comp else np.zeros_like(st.noise)
    comps = cv.Comparators(names=st.comp_names, sigma=noise, offset=np.zeros_like(st.noise), of_step=st.of_step)
    d = die if ktc else cv.Die(pos=die.pos, neg=die.neg, steps=die.steps, vref=die.vref, sigma_ktc=0.0)
    x = np.tile(spectrum.sine(st.n, st.k, st.amplitude * die.vref), RECORDS)
    r0 = cv.sample(x, d, rng, ktc)
    Dp, Dm = cv.odc_pair(r0, d, comps, rng, ktc or comp)
    y = cv.odc_output(Dp, Dm, W).reshape(RECORDS, st.n)
    P = np.array([spectrum.bin_powers(row) for row in y])
    p_noise = float(P.sum(axis=1).mean() - P[:, st.k].mean())
    e = cv.digital(Dp, W) - cv.digital(Dm, W) - 2 * dn
    return {"p_noise": p_noise, "var_e": float(np.var(e))}


def quantisation(st: model.Settings, die: cv.Die, rng: np.random.Generator) -> float:
    """Mean square quantisation error (digital units^2) of the ODC output over a dense input, noise off."""
    W, _ = model.planned_weights(st)
    x = st.amplitude * die.vref * np.sin(2 * np.pi * rng.random(RECORDS * st.n))
    comps = cv.Comparators(names=st.comp_names, sigma=np.zeros_like(st.noise), offset=np.zeros_like(st.noise),
                           of_step=st.of_step)
    Dp, Dm = cv.odc_pair(cv.sample(x, die, rng, False), die, comps, rng, False)
    err = cv.odc_output(Dp, Dm, W) - die.steps.G * x / (die.steps.smallest * die.vref)
    return float(np.var(err))


def at_corner(st: model.Settings, corner: model.Corner, rng: np.random.Generator) -> dict:
    die = model.die_at(st.nominal, st.nominal, corner)
    unit = die.steps.smallest * die.vref
    runs = {name: _run(st, die, ktc, comp, rng) for name, (ktc, comp) in CASES.items()}
    p_sig = (die.steps.G * st.amplitude * die.vref / unit) ** 2 / 2
    p_q = quantisation(st, die, rng)
    p_ktc = (die.sigma_ktc / unit) ** 2
    p_c = {name: (runs[name]["var_e"] - runs["quiet"]["var_e"]) / 4 for name in ("comparators", "all")}
    pred = {"ktc": p_q + p_ktc, "comparators": p_q + p_c["comparators"], "all": p_q + p_ktc + p_c["all"]}
    cases = {}
    for name, p in pred.items():
        meas = 10 * np.log10(p_sig / runs[name]["p_noise"])
        want = 10 * np.log10(p_sig / p)
        cases[name] = {"measured_sndr_db": float(meas), "predicted_sndr_db": float(want), "diff_db": float(meas - want),
                       "measured_enob": float((meas - 1.76) / 6.02), "predicted_enob": float((want - 1.76) / 6.02),
                       "terms_uV_in": {k: float(np.sqrt(v) * unit / die.steps.G * 1e6) for k, v in
                                       (("quantisation", p_q), ("ktc", p_ktc if name != "comparators" else 0.0),
                                        ("comparators", p_c.get(name, 0.0)))}}
    return {"cases": cases, "quantisation_sndr_db": float(10 * np.log10(p_sig / p_q))}


def run(st: model.Settings, seed: int = 0) -> dict:
    rngs = model.seed_streams(seed, "noise_check", 0, len(st.corners))
    corners = {c.name: at_corner(st, c, rng) for c, rng in zip(st.corners, rngs)}
    diffs = [(abs(cs["diff_db"]), {"corner": c, "case": name}) for c, r in corners.items()
             for name, cs in r["cases"].items() if name in JUDGED]
    d, at = pick(diffs, "max")
    worst = (d, at["corner"], at["case"])
    ok = worst[0] <= TOL_DB
    return {"verdict": "pass" if ok else "fail", "tolerance_db": TOL_DB, "records": RECORDS, "corners": corners,
            "judged": list(JUDGED), "worst": {"diff_db": worst[0], "corner": worst[1], "case": worst[2]},
            "detail": (f"noise-only SNDR from the FFT against the sum of the noise powers measured apart "
                       f"({', '.join(JUDGED)}): largest difference {worst[0]:.3f} dB ({worst[1]}, {worst[2]}; "
                       f"tolerance {TOL_DB} dB)")}
