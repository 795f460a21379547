"""ENOB against each comparator's noise (a plot of docs/system.md): each comparator's noise stepped over FACTORS
times its limit while the others stay at theirs, at one corner, the least ENOB ('after' calibration, ODC on, noise
on) over DRAWS kit-mismatch draws, through the whole loop (conversions and LMS), residual offsets as in drsar fft."""
from __future__ import annotations

import numpy as np

from . import model

FACTORS = (0.25, 0.5, 1.0, 2.0, 4.0)
DRAWS = 4
model.CASE_ID.setdefault("sweep", 3)


def run(st: model.Settings, corner: str = "ss", seed: int = 11) -> dict:
    c = next((x for x in st.corners if x.name == corner), st.corners[0])
    sides = [model.draw_sides(st, "kit", model.seed_streams(seed, "sweep", i, 1)[0]) for i in range(DRAWS)]
    loops, keys = [], []
    for ci, name in enumerate(st.comp_names):
        for f in FACTORS:
            noise = st.noise.copy()
            noise[ci] *= f
            for i, (pos, neg) in enumerate(sides):
                rng = model.seed_streams(seed, "sweep", 100 + i, 1)[0]
                comps = model.comparators(st, 1.0 if i % 2 == 0 else -1.0, noise)
                loops.append(model.prepare_loop(st, model.die_at(pos, neg, c), comps, rng, True, c.name))
                keys.append((name, f))
    res = model.run_loops(st, loops)
    out = {}
    for ci, name in enumerate(st.comp_names):
        enob = []
        for f in FACTORS:
            vals = [r["modes"]["after"]["enob"] if r["modes"] else float("nan")
                    for r, k in zip(res, keys) if k == (name, f)]
            enob.append(float(np.min(vals)))
        out[name] = {"limit_V": float(st.noise[ci]), "sigma_V": [float(st.noise[ci] * f) for f in FACTORS],
                     "enob_min": enob}
    return {"corner": c.name, "mismatch": "kit", "draws": list(range(DRAWS)), "factors": list(FACTORS),
            "comparators": out}
