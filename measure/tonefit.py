"""Joint fit of a forced tone and the resonator's decaying fs/4 ring."""

import numpy as np

from .waveform import WaveformError


def _basis(length, tone_cycles, radius):
    n = np.arange(length)
    envelope = radius ** n
    return np.column_stack([
        np.cos(2 * np.pi * tone_cycles * n),
        np.sin(2 * np.pi * tone_cycles * n),
        envelope * np.cos(np.pi * n / 2),
        envelope * np.sin(np.pi * n / 2),
        np.ones(length),
    ])


def _residual(record, tone_cycles, radius):
    basis = _basis(len(record), tone_cycles, radius)
    coefficients, *_ = np.linalg.lstsq(basis, record, rcond=None)
    error = record - basis @ coefficients
    return float(error @ error), coefficients


def fit_tone(record, sample_rate, tone_hz):
    """Return (amplitude, radius) of the forced tone in a record that also rings at fs/4.

    The ring's pole radius a sample (sqrt(1 - d)) is found by a golden-section
    search, with the tone, ring and offset solved by least squares at each step.
    """
    y = np.asarray(record, dtype=float)
    if len(y) < 128:
        raise WaveformError(f"{len(y)} samples are too few for a tone fit")
    cycles = tone_hz / sample_rate

    # search the ring's radius
    low, high = 0.9, 1.0
    golden = (np.sqrt(5) - 1) / 2
    a = high - golden * (high - low)
    b = low + golden * (high - low)
    fa, fb = _residual(y, cycles, a)[0], _residual(y, cycles, b)[0]
    for _ in range(60):
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - golden * (high - low)
            fa = _residual(y, cycles, a)[0]
        else:
            low, a, fa = a, b, fb
            b = low + golden * (high - low)
            fb = _residual(y, cycles, b)[0]
    radius = (low + high) / 2
    _, coefficients = _residual(y, cycles, radius)
    return float(np.hypot(coefficients[0], coefficients[1])), radius
