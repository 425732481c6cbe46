"""Bitstream readers: the comparator's Q once a sample, and the DOUT pair."""

import numpy as np

from .waveform import WaveformError


def logic_levels(values, vdd, margin=0.2):
    """Map rail levels to +1/-1; a level inside the margin band is an error."""
    values = np.asarray(values)
    high = values > (1 - margin) * vdd
    low = values < margin * vdd
    undefined = ~(high | low)
    if np.any(undefined):
        first = int(np.nonzero(undefined)[0][0])
        raise WaveformError(f"logic level {values[first]:.3f} V at sample {first} is neither 0 nor 1")
    return np.where(high, 1, -1)


def interleave_pairs(dout1, dout0):
    """Serial stream from DOUT[1:0] words; DOUT[1] holds the earlier (high-half) sample."""
    dout1 = np.asarray(dout1)
    dout0 = np.asarray(dout0)
    if dout1.shape != dout0.shape:
        raise WaveformError("DOUT[1] and DOUT[0] differ in length")
    stream = np.empty(2 * len(dout1), dtype=dout1.dtype)
    stream[0::2] = dout1
    stream[1::2] = dout0
    return stream
