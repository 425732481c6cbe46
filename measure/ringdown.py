"""Ring-down fit of the resonator: loss d and zero-crossing frequency."""

import numpy as np

from .waveform import WaveformError


def fit_ringdown(record, sample_rate):
    """Return (d, f0_hz, offset) for a ringing record of one value a sample.

    The loss comes from the two-step recursion y(n) = a1 y(n-1) + a2 y(n-2) + b,
    whose pole radius squared is 1 - d. The resonance is taken from the zero
    crossings of y - offset, interpolated between samples.
    """
    y = np.asarray(record, dtype=float)
    if len(y) < 24:
        raise WaveformError(f"{len(y)} samples are too few for a ring-down fit")

    # fit the recursion with an offset term
    basis = np.column_stack([y[1:-1], y[:-2], np.ones(len(y) - 2)])
    (a1, a2, b), *_ = np.linalg.lstsq(basis, y[2:], rcond=None)
    if abs(1 - a1 - a2) < 1e-9:
        raise WaveformError("ring-down fit has no finite offset")
    offset = b / (1 - a1 - a2)
    d = 1 + a2

    # reject a record with no ring in it
    ring = y - offset
    scale = np.max(np.abs(ring))
    residual = y[2:] - basis @ np.array([a1, a2, b])
    if scale == 0 or np.sqrt(np.mean(residual ** 2)) > 0.05 * scale:
        raise WaveformError("record does not follow a second-order ring")

    # interpolate the zero crossings
    sign = ring > 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    if len(index) < 4:
        raise WaveformError(f"only {len(index)} zero crossings in the record")
    crossings = index + ring[index] / (ring[index] - ring[index + 1])
    half_periods = len(crossings) - 1
    f0 = half_periods / (2 * (crossings[-1] - crossings[0])) * sample_rate
    return d, f0, offset
