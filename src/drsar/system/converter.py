"""The behavioural converter: one mismatch draw of the differential DAC (a "die"), its comparators, and the
14 decisions of a conversion, vectorised over samples with numpy.

Signals are differential voltages at the comparator net (the MSB top-plate nets of the two sides). A sample of
the input x (differential, V) puts r = G x + n_kTC there: G the input gain, n_kTC the sampled thermal noise,
drawn once per sample and shared by both conversions of offset double conversion (ODC). A conversion with
perturbation p (+1, -1, or 0 with ODC off) starts from r + p W_P V_REF: C_P switched to V_REF on one side and to
GND on the other (Nunes Section II-D). Decision k (k = 1..14) is made by the comparator that owns its bit; it
decides +1 when r exceeds that comparator's offset (its input-referred offset, at the comparator net) plus its
input-referred noise, drawn anew for every decision, else -1. Decisions 1..13 then move the DAC: r -= d W_k V_REF.

The decisions do not depend on the digital weights: a record is converted once and the calibration runs on the
decisions afterwards (drsar.system.lms).
"""
from __future__ import annotations

from dataclasses import dataclass
import numpy as np

from . import dac


@dataclass(frozen=True)
class Die:
    """One mismatch draw of both sides of the DAC at one corner (drsar.system.model draws and builds it)."""
    pos: dac.Array
    neg: dac.Array
    steps: dac.Steps          # differential step weights of this draw
    vref: float               # V_REF (V): the corner's supply
    sigma_ktc: float          # sampled thermal noise at the comparator net, differential, V rms


@dataclass(frozen=True)
class Comparators:
    """The comparators seen by the 14 decisions: of_step[k] indexes sigma and offset (V, at the comparator net)."""
    names: tuple[str, ...]
    sigma: np.ndarray
    offset: np.ndarray
    of_step: np.ndarray


def sample(x: np.ndarray, die: Die, rng: np.random.Generator, noise: bool) -> np.ndarray:
    """The comparator-net signal of the input record x (differential, V): G x plus the sampled kT/C noise."""
    r = die.steps.G * np.asarray(x, dtype=float)
    if noise and die.sigma_ktc > 0:
        r = r + die.sigma_ktc * rng.standard_normal(r.shape)
    return r


def convert(r0: np.ndarray, die: Die, comps: Comparators, p: int, rng: np.random.Generator,
            noise: bool) -> np.ndarray:
    """The decisions (n, steps) as int8 +1/-1 of one conversion of every sample r0 with perturbation p."""
    W = die.steps.W
    n, nsteps = r0.shape[0], W.shape[0]
    r = r0 + p * die.steps.wp * die.vref
    out = np.empty((n, nsteps), dtype=np.int8)
    for k in range(nsteps):
        c = comps.of_step[k]
        v = r - comps.offset[c]
        if noise and comps.sigma[c] > 0:
            v = v - comps.sigma[c] * rng.standard_normal(n)
        d = np.where(v > 0, 1, -1).astype(np.int8)
        out[:, k] = d
        if k < nsteps - 1:
            r = r - d * (W[k] * die.vref)
    return out


def odc_pair(r0: np.ndarray, die: Die, comps: Comparators, rng: np.random.Generator,
             noise: bool) -> tuple[np.ndarray, np.ndarray]:
    """The two conversions of offset double conversion: (D+, D-), perturbation +1 then -1."""
    return convert(r0, die, comps, +1, rng, noise), convert(r0, die, comps, -1, rng, noise)


def digital(D: np.ndarray, W: np.ndarray) -> np.ndarray:
    """The digital value of decisions D with digital weights W (one conversion)."""
    return D.astype(np.float64) @ np.asarray(W, dtype=float)


def odc_output(Dp: np.ndarray, Dm: np.ndarray, W: np.ndarray) -> np.ndarray:
    """Nunes equation (1): d_out = (d+ + d-) / 2."""
    return (digital(Dp, W) + digital(Dm, W)) / 2
