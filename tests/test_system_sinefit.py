"""drsar.system.sinefit: the IEEE Std 1241 three- and four-parameter sine fits on synthetic records of known noise
and distortion, the recommended FFT comparison tolerance, and every input check.

The noise of each record is seeded Gaussian noise with its mean removed and scaled to the stated rms exactly: the
sample rms of 512 raw draws scatters by about 3 % (0.27 dB), more than the 0.1 dB the fit is held to."""
from __future__ import annotations

import ast
import math
from pathlib import Path

import numpy as np
import pytest

from drsar.errors import DrsarError
from drsar.system import sinefit
from drsar.system.sinefit import SINAD_TOLERANCE_DB, agrees, four_param, three_param

N, FS, BIN = 512, 10e6, 53             # 53 is prime: coherent record
F = BIN * FS / N
AMP, OFFSET, PHASE = 1.6, 0.01, 0.7
SIGMA = 1e-3
HARM = ((2, 0.01, 0.3), (3, 0.005, -1.1))   # (order, amplitude, phase)


def noise(sigma: float, seed: int, n: int = N) -> np.ndarray:
    e = np.random.default_rng(seed).standard_normal(n)
    e -= e.mean()
    return e * (sigma / np.sqrt(np.mean(e ** 2)))


def record(sigma: float = SIGMA, seed: int = 1241, harmonics=()) -> np.ndarray:
    t = np.arange(N) / FS
    y = AMP * np.cos(2 * np.pi * F * t + PHASE) + OFFSET + noise(sigma, seed)
    for order, amp, ph in harmonics:
        y += amp * np.cos(2 * np.pi * order * F * t + ph)
    return y


def expected_sinad(sigma: float) -> float:
    return 20 * math.log10((AMP / math.sqrt(2)) / sigma)


def fft_sinad(y: np.ndarray, k: int = BIN) -> float:
    """SINAD of a coherent rectangular-window FFT (numpy's, written out here): carrier bin over all others but DC."""
    p = np.abs(np.fft.rfft(y)) ** 2
    p[1:N // 2] *= 2
    return 10 * math.log10(p[k] / (p[1:].sum() - p[k]))


# --- fits on known records -----------------------------------------------------------------------------------

@pytest.mark.parametrize("fit", [lambda y: three_param(y, F, FS), lambda y: four_param(y, F, FS)],
                         ids=["three", "four"])
def test_noise_sinad_and_parameters(fit):
    r = fit(record())
    assert abs(r["sinad_db"] - expected_sinad(SIGMA)) < 0.1
    assert r["enob"] == pytest.approx((r["sinad_db"] - 1.76) / 6.02)
    assert r["amplitude"] == pytest.approx(AMP, rel=1e-4)
    assert r["offset"] == pytest.approx(OFFSET, abs=1e-4)
    assert r["phase"] == pytest.approx(PHASE, abs=1e-3)
    assert r["frequency"] == pytest.approx(F, rel=1e-6)


@pytest.mark.parametrize("fit", [lambda y: three_param(y, F, FS), lambda y: four_param(y, F, FS)],
                         ids=["three", "four"])
def test_residual_holds_noise_and_distortion(fit):
    want = math.sqrt(SIGMA ** 2 + sum(a ** 2 / 2 for _, a, _ in HARM))
    r = fit(record(harmonics=HARM))
    assert r["residual_rms"] == pytest.approx(want, rel=0.02)
    # the residual without the harmonics would be sigma: a fit that dropped distortion is 8x off
    assert abs(r["residual_rms"] - SIGMA) > 0.5 * want


def test_fit_dc_is_removed_from_residual():
    """A large offset changes nothing but the reported offset."""
    base = three_param(record(), F, FS)
    moved = three_param(record() + 0.5, F, FS)
    assert moved["offset"] == pytest.approx(OFFSET + 0.5, abs=1e-4)
    assert moved["residual_rms"] == pytest.approx(base["residual_rms"], rel=1e-9)


@pytest.mark.parametrize("bins_off", [0.3, -0.3])
def test_frequency_recovery_from_a_wrong_start(bins_off):
    """sigma = 1e-4 here: the Cramer-Rao spread of the frequency is then 4e-8 relative, so 1e-6 is a firm bound
    (at sigma = 1e-3 it would be 4e-7, too near 1e-6 for a fixed seed to prove much)."""
    y = record(sigma=1e-4)
    start = F + bins_off * FS / N
    four = four_param(y, start, FS)
    assert abs(four["frequency"] / F - 1) < 1e-6
    assert 1 < four["iterations"] < sinefit.ITERATION_COUNT       # stopped early, by the step rule
    three_wrong = three_param(y, start, FS)
    assert three_wrong["residual_rms"] > 100 * four["residual_rms"]
    assert four["sinad_db"] - three_wrong["sinad_db"] > 40


def test_doubling_the_noise_costs_6_02_db():
    one = four_param(record(sigma=SIGMA, seed=1), F, FS)["sinad_db"]
    two = four_param(record(sigma=2 * SIGMA, seed=2), F, FS)["sinad_db"]
    assert abs((one - two) - 20 * math.log10(2)) < 0.2


def test_factor_two_in_noise_power_is_outside_the_tolerance():
    one = three_param(record(sigma=SIGMA, seed=3), F, FS)["sinad_db"]
    half_power = three_param(record(sigma=SIGMA / math.sqrt(2), seed=4), F, FS)["sinad_db"]
    assert abs((half_power - one) - 10 * math.log10(2)) < 0.2
    assert 10 * math.log10(2) > 5 * SINAD_TOLERANCE_DB
    assert not agrees(one, half_power) and not agrees(half_power, one)


# --- the comparison with a coherent rectangular FFT ------------------------------------------------------------

def test_three_param_at_the_bin_is_the_fft_split():
    y = record(harmonics=HARM)
    assert abs(three_param(y, F, FS)["sinad_db"] - fft_sinad(y)) < 1e-9


def test_four_param_agrees_with_the_fft_over_seeds():
    worst = max(abs(four_param(record(seed=s, harmonics=HARM), F, FS)["sinad_db"]
                    - fft_sinad(record(seed=s, harmonics=HARM))) for s in range(20))
    assert worst < SINAD_TOLERANCE_DB / 3


def test_fft_slip_of_factor_two_is_caught():
    """An FFT that counts the noise bins once (one-sided) instead of twice is 3.01 dB high: the check fails it."""
    y = record()
    p = np.abs(np.fft.rfft(y)) ** 2
    slipped = 10 * math.log10(2 * p[BIN] / (p[1:].sum() - p[BIN]))
    fit = four_param(y, F, FS)["sinad_db"]
    assert agrees(fft_sinad(y), fit)
    assert not agrees(slipped, fit)


def test_phase_drift_is_absorbed_by_the_fourth_parameter_only():
    """A slow quadratic phase drift: the FFT and three_param count it as noise, four_param absorbs part of it."""
    t = np.arange(N) / FS
    y = AMP * np.cos(2 * np.pi * F * t + PHASE + 0.01 * (np.arange(N) / N) ** 2) + noise(SIGMA, 5)
    assert agrees(three_param(y, F, FS)["sinad_db"], fft_sinad(y))
    assert not agrees(four_param(y, F, FS)["sinad_db"], fft_sinad(y))


@pytest.mark.parametrize("a,b,ok", [(60.0, 60.0 + SINAD_TOLERANCE_DB - 1e-6, True),
                                    (60.0, 60.0 + SINAD_TOLERANCE_DB + 1e-6, False),
                                    (60.0, 60.0 - SINAD_TOLERANCE_DB + 1e-6, True),
                                    (60.0, 60.0 - SINAD_TOLERANCE_DB - 1e-6, False)])
def test_agrees_just_inside_and_past_the_tolerance_both_orders(a, b, ok):
    assert agrees(a, b) is ok and agrees(b, a) is ok


@pytest.mark.parametrize("args", [(math.nan, 60.0), (60.0, math.inf), (60.0, 60.0, -0.1), (60.0, 60.0, math.nan),
                                  ("60", 60.0), (60.0, None), (60.0, 60.0, True)], ids=repr)
def test_agrees_rejects_bad_figures(args):
    with pytest.raises(DrsarError):
        agrees(*args)


# --- convergence -------------------------------------------------------------------------------------------------

def test_exact_start_on_a_clean_record_stops_after_one_iteration():
    t = np.arange(N) / FS
    y = AMP * np.cos(2 * np.pi * F * t + PHASE)
    r = four_param(y, F, FS, iterations=1)
    assert r["iterations"] == 1 and r["frequency"] == pytest.approx(F, rel=1e-12)


def test_the_iteration_count_is_a_limit():
    """From 0.3 bins off the step is below 1e-9 after five iterations and not after four."""
    y = record(sigma=1e-4)
    start = F + 0.3 * FS / N
    assert four_param(y, start, FS, iterations=5)["iterations"] == 5
    with pytest.raises(DrsarError, match="did not converge in 4 iterations"):
        four_param(y, start, FS, iterations=4)


@pytest.mark.parametrize("start_bin,iterations,message", [
    (BIN + 2, 1, "outside"),                 # the brief's case: one iteration from 2 bins off
    (BIN - 2, 1, "outside"),
    (BIN + 0.3, 1, "did not converge in 1 iterations"),
    (5, sinefit.ITERATION_COUNT, "did not converge"),   # far start: wanders, never settles
])
def test_non_converging_fit_raises(start_bin, iterations, message):
    with pytest.raises(DrsarError, match=message):
        four_param(record(), start_bin * FS / N, FS, iterations=iterations)


# --- input checks -------------------------------------------------------------------------------------------------

def clean(n: int, k: float) -> np.ndarray:
    return np.cos(2 * np.pi * k * np.arange(n) / n) + 0.01 * noise(1.0, 7, n)


BAD_RECORDS = {
    "2-D": np.ones((2, 64)),
    "0-D": np.float64(1.0),
    "15 samples": clean(15, 3),
    "nan": np.where(np.arange(64) == 10, np.nan, clean(64, 5)),
    "inf": np.where(np.arange(64) == 10, np.inf, clean(64, 5)),
    "-inf": np.where(np.arange(64) == 10, -np.inf, clean(64, 5)),
    "text": ["a"] * 64,
    "complex": clean(64, 5) + 1j,
    "constant": np.full(64, 0.2),
    "empty": np.array([]),
}


@pytest.mark.parametrize("name", sorted(BAD_RECORDS))
@pytest.mark.parametrize("fit", [three_param, four_param])
def test_bad_record_raises(fit, name):
    y = BAD_RECORDS[name]
    n = 64 if np.ndim(y) != 1 else max(len(y), 16)
    with pytest.raises(DrsarError, match="^sine fit: "):
        fit(y, 5 * FS / n, FS)


def test_sixteen_samples_pass():
    r = three_param(clean(16, 3), 3 * FS / 16, FS)
    assert r["amplitude"] == pytest.approx(1.0, rel=0.05)


BAD_RATES = [0.0, -1.0, math.nan, math.inf, True, "10e6", None]


@pytest.mark.parametrize("fs", BAD_RATES, ids=repr)
@pytest.mark.parametrize("fit", [three_param, four_param])
def test_bad_sample_rate_raises(fit, fs):
    with pytest.raises(DrsarError, match="sample rate"):
        fit(record(), F, fs)


BAD_FREQUENCIES = [0.0, -F, FS / 2, 0.6 * FS, math.nan, math.inf, None, "1e6"]


@pytest.mark.parametrize("f", BAD_FREQUENCIES, ids=repr)
@pytest.mark.parametrize("fit", [three_param, four_param])
def test_frequency_outside_range_raises(fit, f):
    with pytest.raises(DrsarError, match="outside"):
        fit(record(), f, FS)


@pytest.mark.parametrize("fit", [three_param, four_param])
@pytest.mark.parametrize("cycles, past, words", [(2, 1.99, "cycles"), (31, 31.01, "below fs/2")],
                         ids=["two cycles is the least", "one bin below Nyquist is the most"])
def test_frequency_range_edges(fit, cycles, past, words):
    y = clean(64, cycles)
    with pytest.raises(DrsarError, match=words):
        fit(y, past * FS / 64, FS)
    assert three_param(y, cycles * FS / 64, FS)["amplitude"] == pytest.approx(1.0, rel=0.05)


@pytest.mark.parametrize("iterations", [0, -1, 1.5, True, "3", None], ids=repr)
def test_bad_iteration_count_raises(iterations):
    with pytest.raises(DrsarError, match="iterations"):
        four_param(record(), F, FS, iterations=iterations)


def test_errors_are_one_line():
    for call in (lambda: three_param(np.ones((2, 64)), F, FS), lambda: four_param(record(), 5 * FS / N, FS)):
        with pytest.raises(DrsarError) as exc:
            call()
        assert "\n" not in str(exc.value)


def test_module_imports_nothing_else_from_drsar():
    """Independent of the FFT: the only drsar import is drsar.errors."""
    tree = ast.parse(Path(sinefit.__file__).read_text())
    mods = [(n.level, n.module) for n in ast.walk(tree) if isinstance(n, ast.ImportFrom)]
    mods += [(0, a.name) for n in ast.walk(tree) if isinstance(n, ast.Import) for a in n.names]
    local = {m for lvl, m in mods if lvl > 0 or (m or "").startswith("drsar")}
    assert local == {"errors"}, local


def test_spurs_by_direct_sum_match_known_harmonics():
    """SFDR and THD of a coherent record with known harmonics, from sinefit.spurs (no FFT): to 0.01 dB."""
    n, k, fs = 512, 53, 10e6
    f = k * fs / n
    t = np.arange(n)
    h2, h3 = 3e-4, 1e-3
    y = 1.0 * np.sin(2 * np.pi * k * t / n) + h2 * np.sin(2 * np.pi * 2 * k * t / n + 0.3) \
        + h3 * np.sin(2 * np.pi * 3 * k * t / n) + 0.01
    sp = sinefit.spurs(y, f, fs)
    assert sp["sfdr_db"] == pytest.approx(20 * np.log10(1.0 / h3), abs=0.01)
    assert sp["thd_db"] == pytest.approx(10 * np.log10((h2 ** 2 + h3 ** 2) / 1.0), abs=0.01)
    # a factor of 2 in a spur's power is 3 dB: far outside the tolerance
    y2 = y + (np.sqrt(2) - 1) * h3 * np.sin(2 * np.pi * 3 * k * t / n)
    assert sinefit.spurs(y2, f, fs)["sfdr_db"] == pytest.approx(sp["sfdr_db"] - 3.01, abs=0.02)
