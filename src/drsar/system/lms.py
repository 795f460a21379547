"""LMS learning of the bit weights and of the digital perturbation from offset double conversion.

Reading of Nunes Section II-B, equations (1)-(4). A sample is converted twice, with the analog perturbation +D_a
and -D_a (C_P switched one way, then the other). With decisions b+ and b- (vectors of +1/-1) and digital weights
w, the two results are d+ = b+ . w and d- = b- . w. With the right weights they differ by exactly twice the
perturbation, so the error is

    e = (b+ - b-) . w - 2 D_d                                                  (2), read with the difference

Equation (2) as printed writes b+ + b- and d+ + d-; with the sum the error would be twice the output itself
(equation (1)) and could only be made small by driving the weights to zero, and equations (3) and (4) are not
its gradient. With the difference, (3) and (4) are exactly a gradient descent on e^2/2 (up to the factor 2 of
D_d, absorbed in its step size):

    d(e^2/2)/dw_i = e (b+_i - b-_i)   ->  w_i[n+1]  = w_i[n] - mu_w e[n] (b+_i[n] - b-_i[n])      (3)
    d(e^2/2)/dD_d = -2 e              ->  D_d[n+1] = D_d[n] + mu_D e[n]                            (4)

Convergence: with c = (b+ - b-, -2) and theta = (w, D_d), e = c . theta, and the mean update is
theta <- (I - mu R) theta with R = E[c c^T] (R positive semi-definite). It converges in every direction where R
is positive when mu < 2 / lambda_max(R). R has one direction it cannot see: scaling w and D_d together scales e
and leaves the true solution a solution (e = 0 for the true weights up to the quantisation of each conversion),
so the error alone fixes the weights only up to a common factor. The model pins that factor by holding one
weight (pinned, the first decision's) at its planned value and updating the others; R restricted to the rest
is positive definite when the record exercises every decision, so the loop converges to the true weights
scaled by planned/true first weight (a gain error, which SNDR does not see). `stability()` computes
lambda_max of the sample R and reports mu_w lambda_max, which must stay below 2; drsar fft records it, and a
test shows the weight error falling with the update count, and growing when the sign of (3) is flipped.

The loop is sequential in n but independent across calibrations: `run` takes a batch (m loops at once, shape
(n, m, steps)), one numpy step per update for all of them. The arithmetic of each loop is the same in any batch.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import DrsarError

# A loop whose error exceeds this (in units of the smallest step) has left any sane range: it diverged. Checked
# every CHECK_EVERY updates; from then on the loop is frozen (its error held at zero) and marked diverged.
DIVERGED = 1e9
CHECK_EVERY = 64


@dataclass
class Result:
    W: np.ndarray               # (m, steps) final weights
    delta: np.ndarray           # (m,) final digital perturbation
    history_n: np.ndarray       # (k,) update counts of the checkpoints
    history_W: np.ndarray       # (k, m, steps)
    history_delta: np.ndarray   # (k, m)
    diverged: np.ndarray        # (m,) bool
    updates: int


def schedule_of(model: dict) -> list[tuple[float, float, int]]:
    """[(mu_w, mu_delta, updates), ...] from the specification's [model].lms_schedule."""
    sched = model.get("lms_schedule")
    if not isinstance(sched, list) or not sched:
        raise DrsarError("spec: model.lms_schedule must be a non-empty list of [mu_w, mu_delta, updates]")
    out = []
    for i, s in enumerate(sched):
        if (not isinstance(s, list) or len(s) != 3 or any(isinstance(v, bool) for v in s)
                or not all(isinstance(v, (int, float)) for v in s[:2]) or not isinstance(s[2], int)):
            raise DrsarError(f"spec: model.lms_schedule[{i}] must be [mu_w, mu_delta, updates]")
        if not (s[0] > 0 and s[1] > 0 and s[2] > 0):
            raise DrsarError(f"spec: model.lms_schedule[{i}] must have positive step sizes and count")
        out.append((float(s[0]), float(s[1]), int(s[2])))
    return out


def run(B: np.ndarray, W0: np.ndarray, delta0: np.ndarray, schedule: list[tuple[float, float, int]],
        pinned: int = 0, checkpoints: int = 128) -> Result:
    """Run equations (2)-(4) over the rows of B (n, m, steps) = b+ - b- for m independent loops.

    W0 (m, steps) and delta0 (m,) are the start; weight `pinned` is held. Uses the rows in order, wrapping
    around when the schedule is longer than the record. A loop whose error leaves +-DIVERGED or turns
    non-finite (checked every CHECK_EVERY updates) is frozen there and marked diverged."""
    B = np.asarray(B)
    if B.ndim != 3:
        raise DrsarError("lms: B must have shape (updates, loops, steps)")
    n, m, nsteps = B.shape
    W = np.array(W0, dtype=float).reshape(m, nsteps).copy()
    delta = np.array(delta0, dtype=float).reshape(m).copy()
    total = sum(c for _, _, c in schedule)
    every = max(1, total // checkpoints)
    mask = np.ones(nsteps)
    mask[pinned] = 0.0
    live = np.ones(m, dtype=bool)
    hist_n, hist_W, hist_d = [0], [W.copy()], [delta.copy()]
    Bf = B.astype(np.float64)
    i = 0
    with np.errstate(over="ignore", invalid="ignore"):
        for mu_w, mu_d, count in schedule:
            gw = mu_w * mask
            for _ in range(count):
                b = Bf[i % n]
                e = np.einsum("ij,ij->i", b, W) - 2.0 * delta
                if not live.all():
                    e[~live] = 0.0
                W -= e[:, None] * gw * b
                delta += mu_d * e
                i += 1
                if i % CHECK_EVERY == 0:
                    live &= np.isfinite(W).all(axis=1) & (np.abs(e) <= DIVERGED) & np.isfinite(e)
                if i % every == 0:
                    hist_n.append(i)
                    hist_W.append(W.copy())
                    hist_d.append(delta.copy())
    live &= np.isfinite(W).all(axis=1) & np.isfinite(delta)
    return Result(W=W, delta=delta, history_n=np.array(hist_n), history_W=np.array(hist_W),
                  history_delta=np.array(hist_d), diverged=~live, updates=i)


def stability(B: np.ndarray, mu_w: float, pinned: int = 0) -> float:
    """mu_w times the largest eigenvalue of the sample R = E[c c^T] over the unpinned weights and D_d (one loop's
    record, shape (n, steps)): the loop is stable in the mean when this is below 2."""
    b = np.asarray(B, dtype=float)
    keep = [k for k in range(b.shape[1]) if k != pinned]
    c = np.concatenate([b[:, keep], -2.0 * np.ones((b.shape[0], 1))], axis=1)
    R = c.T @ c / c.shape[0]
    return float(mu_w * np.linalg.eigvalsh(R)[-1])
