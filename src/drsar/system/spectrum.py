"""Coherent FFT figures of a converter record: SNDR, ENOB, SFDR, THD.

The input is a sine in an integer (prime) bin of an N-point record, so no window is used: the signal is one bin.
Power per bin is taken from the one-sided spectrum (bins 1..N/2-1 count twice, bin N/2 once); DC is left out.
    SNDR = signal / (every other bin but DC)      ENOB = (SNDR - 1.76 dB) / 6.02 dB
    SFDR = signal / (the largest other bin but DC)
    THD  = (harmonics 2..HARMONICS, folded into 0..N/2) / signal
"""
from __future__ import annotations

import numpy as np

from ..errors import DrsarError

HARMONICS = 9


def is_prime(k: int) -> bool:
    if k < 2:
        return False
    return all(k % d for d in range(2, int(k ** 0.5) + 1))


def prime_bin(fin: float, fs: float, n: int) -> int:
    """The prime bin nearest fin (the lower one on a tie), below N/2."""
    if not (0 < fin < fs / 2) or n < 8:
        raise DrsarError(f"fft: the input frequency {fin} Hz must lie in (0, fs/2) with fs = {fs} Hz")
    target = fin * n / fs
    cands = [k for k in range(2, n // 2) if is_prime(k)]
    if not cands:
        raise DrsarError(f"fft: no prime bin below {n // 2}")
    return min(cands, key=lambda k: (abs(k - target), k))


def bin_powers(y: np.ndarray) -> np.ndarray:
    """One-sided power per bin of y (DC removed), bins 0..N/2; bin 0 is zero."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < 8 or y.size % 2:
        raise DrsarError("fft: the record must be one-dimensional with an even number of at least 8 points")
    if not np.all(np.isfinite(y)):
        raise DrsarError("fft: the record holds a value that is not finite")
    n = y.size
    P = np.abs(np.fft.rfft(y - y.mean())) ** 2 / n ** 2
    P[1:n // 2] *= 2.0
    P[0] = 0.0
    return P


def harmonic_bins(k: int, n: int, count: int = HARMONICS) -> list[int]:
    out = []
    for h in range(2, count + 1):
        b = (h * k) % n
        b = min(b, n - b)
        if b not in (0, k):
            out.append(b)
    return out


def metrics(y: np.ndarray, k: int) -> dict:
    """Figures of record y with the signal in bin k."""
    P = bin_powers(y)
    n = y.size
    if not 0 < k < n // 2:
        raise DrsarError(f"fft: signal bin {k} out of range")
    ps = P[k]
    rest = P.copy()
    rest[k] = 0.0
    noise = rest.sum()
    if ps <= 0 or noise <= 0:
        raise DrsarError("fft: the record has no signal or no noise power (an exact sine is not a converter output)")
    spur = int(np.argmax(rest))
    harm = sum(P[b] for b in harmonic_bins(k, n))
    sndr = 10 * np.log10(ps / noise)
    return {"sndr_db": float(sndr), "enob": float((sndr - 1.76) / 6.02),
            "sfdr_db": float(10 * np.log10(ps / rest[spur])), "thd_db": float(10 * np.log10(harm / ps)),
            "spur_bin": spur}


def sine(n: int, k: int, amplitude: float, phase: float = 0.0) -> np.ndarray:
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n + phase)
