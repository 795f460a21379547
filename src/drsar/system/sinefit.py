"""Sine-wave fits of IEEE Std 1241 (its sine-wave fitting clause: the three-parameter and the four-parameter
least-squares fits), kept apart from the FFT figures of the behavioural converter as an independent check of them:
this module imports nothing from drsar.system and shares no code with the FFT.

Model, with t_n = n / fs (n = 0..N-1, so the phase refers to the first sample):

    y[n] ~ A cos(w t_n) + B sin(w t_n) + C = R cos(w t_n + phi) + C,   R = sqrt(A^2 + B^2),  phi = atan2(-B, A).

three_param: linear least squares at a known frequency.
four_param:  started from three_param at f0; each iteration solves the linearised problem of the standard, whose
             fourth column is d/dw of the model at the last A, B and w, and moves the frequency by the solved step.
             The count of iterations is fixed (never a time limit); the loop stops early once a step is below
             1e-12 of the frequency. If after the last iteration the step is still above 1e-9 of the frequency the
             fit is undecided and raises DrsarError (undecided is never a pass). A, B and C are then refitted at
             the final frequency, so the residual belongs to the reported parameters.

Figures: residual_rms = sqrt(mean(r^2)), r = y - fit (the fit holds C, so r has no DC; r holds noise and
distortion); sinad_db = 20 log10((R / sqrt 2) / residual_rms); enob = (sinad_db - 1.76) / 6.02.

Recommended tolerance when the SINAD of a coherent, rectangular-window FFT (one signal bin, DC left out) is
compared with this fit on the same record: SINAD_TOLERANCE_DB = 0.3 dB. Why:
- three_param at the FFT's bin frequency splits the record exactly as that FFT does (DC, the carrier's cosine and
  sine, the rest): the two agree to rounding (tests/test_system_sinefit.py shows 1e-9 dB against numpy's FFT).
- four_param frees the frequency, and its fourth parameter absorbs a share of the noise: chi-square with one degree
  of freedom against the N - 3 of the residual, on average 1/N of the noise power (0.0085 dB at N = 512), above
  0.2 dB at N = 512 with a chance of about one in a million. A slow phase drift in the record (which the FFT counts
  as noise) is partly absorbed too; if four_param disagrees while three_param agrees, look at the record, not the FFT.
- The errors the check exists to catch lie far outside: a factor of 2 in noise power is 3.01 dB (as is a slip
  between peak and rms or between one- and two-sided power), a factor of 2 in noise rms is 6.02 dB. 0.3 dB is
  7 % in noise power, 0.05 bit of ENOB.
This tolerance is for that rectangular FFT only: a windowed FFT weights the samples unequally and so estimates the
noise with a scatter of its own (up to 0.8 dB from this fit on 512 points with a 4-term Blackman-Harris window, in a
300-seed run of a throwaway script while this module was written); it would need a wider one.
"""
from __future__ import annotations

import math
import numbers

import numpy as np

from ..errors import DrsarError

SINAD_TOLERANCE_DB = 0.3
MIN_SAMPLES = 16
MIN_CYCLES = 2.0          # cycles of the test frequency the record must hold
MIN_BINS_BELOW_NYQUIST = 1.0
STOP_REL = 1e-12          # a frequency step below this (relative) ends the iterations
CONVERGED_REL = 1e-9      # a last step above this (relative) is an undecided fit
ITERATION_COUNT = 30


def three_param(y, f, fs) -> dict:
    """Least-squares fit of A cos + B sin + C at the known frequency f (Hz) to the record y sampled at fs (Hz)."""
    rec = _record(y)
    _check_frequency(f, fs, rec.size)
    return _figures(*_fit_at(rec, f, fs), f, iterations=0)


def four_param(y, f0, fs, iterations: int = ITERATION_COUNT) -> dict:
    """Four-parameter fit (A, B, C and the frequency) started from the three-parameter fit at f0."""
    rec = _record(y)
    _check_frequency(f0, fs, rec.size)
    _check_iterations(iterations)
    f = float(f0)
    coef, _ = _fit_at(rec, f, fs)
    step = math.inf
    used = 0
    while used < iterations and abs(step) >= STOP_REL * f:
        step, coef = _newton_step(rec, f, fs, coef)
        f += step
        used += 1
        _check_frequency(f, fs, rec.size, what="fitted frequency")
    if abs(step) > CONVERGED_REL * f:
        raise DrsarError(f"sine fit: did not converge in {iterations} iterations: last frequency step "
                         f"{abs(step) / f:.3g} relative (limit {CONVERGED_REL:g})")
    return _figures(*_fit_at(rec, f, fs), f, iterations=used)


def spurs(y, f, fs, harmonics: int = 9) -> dict:
    """SFDR and THD from the residual of the three-parameter fit at f (the record coherent: f on a DFT frequency):
    the residual's power at every DFT frequency m fs / N (m = 1..N/2) by a direct sum over the samples, not an
    FFT; SFDR = the fitted sine's power / the largest of them; THD = the sum at the harmonics 2 f .. harmonics f,
    each folded into 0..fs/2 (one skipped where it lands on DC or on the sine), / the sine's power."""
    rec = _record(y)
    _check_frequency(f, fs, rec.size)
    coef, res = _fit_at(rec, f, fs)
    n = rec.size
    carrier = (coef[0] ** 2 + coef[1] ** 2) / 2
    m = np.arange(1, n // 2 + 1)
    ang = 2 * np.pi * np.outer(m, np.arange(n)) / n
    re, im = np.cos(ang) @ res, np.sin(ang) @ res
    power = (re ** 2 + im ** 2) / n ** 2 * np.where(m < n / 2, 2.0, 1.0)
    k = int(round(f * n / fs))
    spur = np.delete(power, k - 1)
    folded = []
    for h in range(2, harmonics + 1):
        fh = math.fmod(h * f, fs)
        fh = fs - fh if fh > fs / 2 else fh
        b = int(round(fh * n / fs))
        if b not in (0, k):
            folded.append(power[b - 1])
    if carrier <= 0 or spur.max() <= 0:
        raise DrsarError("sine fit: no carrier or no residual to measure spurs against")
    return {"sfdr_db": float(10 * math.log10(carrier / spur.max())),
            "thd_db": float(10 * math.log10(sum(folded) / carrier)) if folded else float("-inf")}


def agrees(sinad_a_db, sinad_b_db, tol_db: float = SINAD_TOLERANCE_DB) -> bool:
    """True when two SINAD figures (dB) lie within tol_db of each other; a non-finite figure is an error."""
    values = (sinad_a_db, sinad_b_db, tol_db)
    if not all(_is_real(v) and math.isfinite(v) for v in values) or tol_db < 0:
        raise DrsarError(f"sinad comparison needs finite numbers and a tolerance >= 0, got {values}")
    return abs(sinad_a_db - sinad_b_db) <= tol_db


def _record(y) -> np.ndarray:
    """The record as a 1-D float array, or DrsarError."""
    if np.iscomplexobj(y):
        raise DrsarError("sine fit: record is complex; give real samples")
    try:
        rec = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as exc:
        raise DrsarError(f"sine fit: record is not numeric ({exc})") from None
    if rec.ndim != 1:
        raise DrsarError(f"sine fit: record must be 1-D, got shape {rec.shape}")
    if rec.size < MIN_SAMPLES:
        raise DrsarError(f"sine fit: record has {rec.size} samples, needs at least {MIN_SAMPLES}")
    if not np.all(np.isfinite(rec)):
        raise DrsarError(f"sine fit: record holds {int(np.sum(~np.isfinite(rec)))} non-finite samples")
    if np.ptp(rec) == 0:
        raise DrsarError("sine fit: record is constant; there is no sine to fit")
    return rec


def _check_frequency(f, fs, n: int, what: str = "frequency") -> None:
    """DrsarError unless fs > 0 and f lies in (0, fs/2) with enough cycles and clear of Nyquist."""
    if not _is_real(fs) or not math.isfinite(fs) or fs <= 0:
        raise DrsarError(f"sine fit: sample rate must be a finite number > 0, got {fs!r}")
    if not _is_real(f) or not math.isfinite(f) or not 0 < f < fs / 2:
        raise DrsarError(f"sine fit: {what} {f!r} Hz is outside (0, fs/2) = (0, {fs / 2:g}) Hz")
    cycles = f * n / fs
    if cycles < MIN_CYCLES:
        raise DrsarError(f"sine fit: record holds {cycles:.3g} cycles of the {what}, needs at least {MIN_CYCLES:g}")
    if n / 2 - cycles < MIN_BINS_BELOW_NYQUIST:
        raise DrsarError(f"sine fit: {what} {f:g} Hz is {n / 2 - cycles:.3g} bins below fs/2, "
                         f"needs at least {MIN_BINS_BELOW_NYQUIST:g}")


def _check_iterations(iterations) -> None:
    if isinstance(iterations, bool) or not isinstance(iterations, numbers.Integral) or iterations < 1:
        raise DrsarError(f"sine fit: iterations must be an integer >= 1, got {iterations!r}")


def _is_real(x) -> bool:
    return isinstance(x, numbers.Real) and not isinstance(x, bool)


def _basis(n: int, f: float, fs: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Sample times and the cosine and sine columns at frequency f."""
    t = np.arange(n) / fs
    wt = 2 * np.pi * f * t
    return t, np.cos(wt), np.sin(wt)


def _fit_at(rec: np.ndarray, f: float, fs: float) -> tuple[np.ndarray, np.ndarray]:
    """[A, B, C] of the least-squares fit at frequency f, and the residual y - fit."""
    _, c, s = _basis(rec.size, f, fs)
    design = np.column_stack([c, s, np.ones(rec.size)])
    coef = np.linalg.lstsq(design, rec, rcond=None)[0]
    return coef, rec - design @ coef


def _newton_step(rec: np.ndarray, f: float, fs: float, coef: np.ndarray) -> tuple[float, np.ndarray]:
    """One linearised update: the frequency step (Hz) and the new [A, B, C].

    The fourth column is d/dw = t (-A sin + B cos), taken with t in record lengths (t / span) so that the four
    columns have like scale; its solved coefficient is then the step of w times span (2 pi per bin)."""
    a, b = coef[0], coef[1]
    t, c, s = _basis(rec.size, f, fs)
    span = rec.size / fs
    dcol = (t / span) * (-a * s + b * c)
    design = np.column_stack([c, s, np.ones(rec.size), dcol])
    sol = np.linalg.lstsq(design, rec, rcond=None)[0]
    dw = sol[3] / span
    return float(dw / (2 * np.pi)), sol[:3]


def _figures(coef: np.ndarray, residual: np.ndarray, f: float, iterations: int) -> dict:
    """The reported figures of the fit coef = [A, B, C] at frequency f with its residual."""
    a, b, offset = (float(v) for v in coef)
    amplitude = math.hypot(a, b)
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if amplitude == 0 or rms == 0:
        raise DrsarError(f"sine fit: sinad undefined (amplitude {amplitude:g}, residual rms {rms:g})")
    sinad = 20 * math.log10((amplitude / math.sqrt(2)) / rms)
    return {"amplitude": amplitude, "phase": math.atan2(-b, a), "offset": offset, "frequency": float(f),
            "residual_rms": rms, "sinad_db": sinad, "enob": (sinad - 1.76) / 6.02, "iterations": iterations}
