import math
from dataclasses import dataclass

import numpy as np

from .charge import WINDOW

SIDELOBE_MIN_DB = 38.0
COEF_ERROR_MAX_PCT = 3.0
GRID_POINTS = 16385         # 0 to fs/2


def coefficients(readings, zero):
    """Tap coefficients from the 13 test-mode readings, normalized to their sum."""
    try:
        values = np.asarray(readings, dtype=float)
        zero = float(zero)
    except (TypeError, ValueError):
        raise ValueError("readings must be numbers") from None
    if values.shape != (len(WINDOW),):
        raise ValueError(f"need {len(WINDOW)} tap readings, got shape {values.shape}")
    if not (np.all(np.isfinite(values)) and math.isfinite(zero)):
        raise ValueError("NaN or infinite reading")

    values = values - zero
    total = values.sum()
    if total == 0:
        raise ValueError("readings sum to the zero reading")
    return values / total


def coef_error_pct(coefs, design=WINDOW):
    """Largest coefficient error as a share of the largest design coefficient."""
    coefs = np.asarray(coefs, dtype=float)
    design = np.asarray(design, dtype=float)
    if coefs.shape != design.shape or not np.all(np.isfinite(coefs)):
        raise ValueError(f"need {design.size} finite coefficients, got shape {coefs.shape}")
    target = design / design.sum()
    return float(np.max(np.abs(coefs - target)) / target.max() * 100)


def tap_error_pct(coefs, taps, design=WINDOW):
    """Largest error of the given taps against their own design weight, in percent of that weight."""
    coefs = np.asarray(coefs, dtype=float)
    design = np.asarray(design, dtype=float)
    if coefs.shape != design.shape or not np.all(np.isfinite(coefs)):
        raise ValueError(f"need {design.size} finite coefficients, got shape {coefs.shape}")
    taps = list(taps)
    if not taps or any(not isinstance(tap, (int, np.integer)) or not 0 <= tap < design.size for tap in taps):
        raise ValueError(f"taps {taps} are not taps of a {design.size}-tap window")
    target = design / design.sum()
    return float(max(abs(coefs[tap] / target[tap] - 1) for tap in taps) * 100)


def sidelobe_db(coefs):
    """Side-lobe suppression beyond the first null, in dB below the DC response."""
    coefs = np.asarray(coefs, dtype=float)
    if coefs.ndim != 1 or coefs.size < 2 or not np.all(np.isfinite(coefs)):
        raise ValueError("need a 1-D set of finite coefficients")

    frequency = np.linspace(0, 0.5, GRID_POINTS)
    response = np.abs(np.exp(-2j * np.pi * np.outer(frequency, np.arange(coefs.size))) @ coefs)
    if response[0] == 0:
        raise ValueError("coefficients sum to zero")
    response /= response[0]

    falling = response[1:-1] <= response[:-2]
    rising = response[1:-1] < response[2:]
    minima = np.flatnonzero(falling & rising) + 1
    if minima.size == 0:
        raise ValueError("response has no null below fs/2")
    peak = response[minima[0]:].max()
    return -20 * math.log10(peak)


@dataclass(frozen=True)
class Verdict:
    passed: bool
    sidelobe_db: float
    coef_error_pct: float
    coefficients: tuple


def verdict(readings, zero):
    coefs = coefficients(readings, zero)
    sidelobe = sidelobe_db(coefs)
    error = coef_error_pct(coefs)
    passed = sidelobe >= SIDELOBE_MIN_DB and error <= COEF_ERROR_MAX_PCT
    return Verdict(passed, sidelobe, error, tuple(float(c) for c in coefs))
